.subckt ota_miller inp inn out vbn vbp avdd avss

* bias
xbias pbias vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; ten unit sinks, 10 uA
xpdiode pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; local diode, 5 uA a finger
xptail tail pbias avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=8 mult=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 40 uA tail

* input pair
xpin1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; gm for the gbw, area for flicker
xpin2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; matches xpin1
xnload1 mirror mirror avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; long and low gm, nfet flicker still dominates at 100 kHz
xnload2 first mirror avss avss sky130_fd_pr__nfet_01v8 w=8 l=4 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; matches xnload1

* output stage
xnout out first avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; 100 uA, gm for the second pole
xpout out pbias avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 100 uA, 0.3 V of headroom at ss
xrz first zero avss sky130_fd_pr__res_high_po w=0.35 l=1 ; about 2 kOhm, moves the rhp zero out
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; 2.5 pF, gbw near 16 MHz
.ends
