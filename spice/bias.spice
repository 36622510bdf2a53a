.subckt bias avdd avss pd settle vbn vbp vref vped

* power-down inverter
xpdinvp pdb pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; logic only
xpdinvn pdb pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; logic only

* settle inverter
xsetinvp settleb settle avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; logic only
xsetinvn settleb settle avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; logic only

* beta multiplier core
xm1 ngate ngate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 ; W/L 20 holds 2 uA just below threshold
xm2 pgate ngate nsrc avss sky130_fd_pr__nfet_01v8 w=10 l=2 m=32 mult=32 ; ratio 8 to xm1
xr1 nsrc avss avss sky130_fd_pr__res_high_po w=0.69 l=81 ; sets 2 uA a branch
xp1 ngate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=20 mult=20 ; lvt leaves headroom at ss, 0 C
xp2 pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=20 mult=20 ; mirror diode

* start-up
xsul1 sumid pd avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ; weak pull-up, off in power-down
xsul2 kick pd sumid avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ; stacked to keep the pull-up under 1 uA at ff
xsus kick ngate avss avss sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 mult=4 ; same W/L as xm1, outruns the pull-up once the core runs
xsuk pgate kick ngate avss sky130_fd_pr__nfet_01v8 w=1 l=1 ; injects current into xm1 while the core is off
xsupd kick pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ; holds the kick off in power-down

* unit current outputs
xp3 vbn pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=10 mult=10 ; I_u, half a core branch
xn3 vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ; unit diode
xn4 vbp vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 ; unit sink
xp4 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ; unit diode

* reference ladder
xp5 rtop pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=40 mult=40 ; 4 uA keeps the ladder RC short for the settle window
xr3 rtop vraw avss sky130_fd_pr__res_high_po w=0.69 l=225 ; V_SG offset between filter replica and filter
xr2 vraw avss avss sky130_fd_pr__res_high_po w=0.69 l=380 ; 0.7 V at tt, 27 C

* vref filter
xfrep fgate fgate rtop rtop sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; replica with the xr3 drop more V_SG than the filter devices, which sets them near 1 to 8 TOhm
xfsink fgate vped avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; about 0.3 nA, follows I_u
xf1 vraw fgate fmid1 vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; pseudo-resistor
xf2 fmid1 fgate fmid2 vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; pseudo-resistor
xf3 fmid2 fgate fmid3 vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; pseudo-resistor
xf4 fmid3 fgate vref vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; pseudo-resistor
xfsw vraw settleb vref vraw sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; bypass while settle is high, minimum size for least leakage
xfcap avss vref avss avss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 m=20 mult=20 ; about 60 pF, lvt stays inverted at 0.64 V

* pedestal gate
xp6 vped pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ; 100 nA
xn6 vped vped avss avss sky130_fd_pr__nfet_01v8 w=2 l=10 m=80 mult=80 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 80 pedestal units give 1.3 nA each

* power-down clamps
xpdg pgate pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; core off
xpdn ngate pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; core off
xpdbn vbn pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; vbn to avss
xpdbp vbp pdb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; vbp to avdd
xpdped vped pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; vped to avss

.ends
