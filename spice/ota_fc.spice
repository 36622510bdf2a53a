.subckt ota_fc inp inn out vbn vbp avdd avss

* local bias
xpbias pbias pbias avdd avdd sky130_fd_pr__pfet_01v8 w=28 l=8 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; unit of the tail mirror
xrfilter pbias ptail avss sky130_fd_pr__res_high_po w=0.35 l=215  ; 200k into the tail gate, a pole near 25 kHz on the bias noise
xpref nbias vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; ten units of vbp, 10 uA
xnbias nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; unit of the sink mirror
xnpbias pbias nbias avss avss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 10 uA, the tail follows vbp because pfet units have less flicker than vbn's

* cascode gates
xpcn vcn pbias avdd avdd sky130_fd_pr__pfet_01v8 w=28 l=8 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; 10 uA
xncn vcn vcn foldref avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; half the cascode at half its current
xrfold foldref avss avss sky130_fd_pr__res_high_po w=1 l=92  ; 30k sets the fold nodes near 0.3 V
xncp vcp vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; ten units of vbn, 10 uA
xpcp vcp vcp topref avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; half the cascode at half its current
xrtop avdd topref avss sky130_fd_pr__res_high_po w=1 l=122  ; 40k leaves 0.4 V across the top sources

* input cascode gate tracks the tail
xrcasin tail casref avss sky130_fd_pr__res_high_po w=1 l=184  ; 60k at 4 uA leaves 0.24 V across the pair
xpcasin vcasin vcasin casref tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; input cascode unit at its current density
xrcasout vcasin avss avss sky130_fd_pr__res_high_po w=1 l=153  ; 50k, a mirrored sink here would put the bias chain's flicker on the pair's drains

* tail and input pair
xptail tail ptail avdd avdd sky130_fd_pr__pfet_01v8 w=28 l=8 m=24 mult=24 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; 240 uA, long for low noise and output conductance
xpinp drainl inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=50 mult=50 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; area for flicker noise
xpinn drainr inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=50 mult=50 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; area for flicker noise
xpcinl foldl vcasin drainl tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=25 mult=25 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; lifts the pair's low output resistance
xpcinr foldr vcasin drainr tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=25 mult=25 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; lifts the pair's low output resistance

* fold sinks and nmos cascodes
xnsinkl foldl nbias avss avss sky130_fd_pr__nfet_01v8 w=40 l=20 m=14 mult=14 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 140 uA, long for flicker, W = 40 for less gm and drain capacitance
xnsinkr foldr nbias avss avss sky130_fd_pr__nfet_01v8 w=40 l=20 m=14 mult=14 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; 140 uA, long for flicker, W = 40 for less gm and drain capacitance
xncasl first vcn foldl avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 20 uA, short to keep the fold pole high
xncasr mirror vcn foldr avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 20 uA, short to keep the fold pole high

* pmos cascode mirror
xpcasl first vcp topl avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 20 uA, long for output resistance
xpcasr mirror vcp topr avdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 20 uA, long for output resistance
xptopl topl mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; short enough to keep the mirror pole high, lvt for headroom at ss
xptopr topr mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; short enough to keep the mirror pole high, lvt for headroom at ss

* output stage
xnout out first avss avss sky130_fd_pr__nfet_01v8 w=25 l=0.5 m=3 mult=3 ad=7.25 as=7.25 pd=50.58 ps=50.58  ; 30 uA near weak inversion, its gate sets first near 0.6 V
xpout out pbias avdd avdd sky130_fd_pr__pfet_01v8 w=28 l=8 m=3 mult=3 ad=8.12 as=8.12 pd=56.58 ps=56.58  ; three tail units, 30 uA

* miller compensation
xrzero first zero avss sky130_fd_pr__res_high_po w=1 l=5  ; about 1.7k, above 1/gm of xnout so the zero lies in the left half plane, and it tracks the bias resistor
xccomp out zero sky130_fd_pr__cap_mim_m3_1 w=130 l=130  ; 34 pF keeps the acquisition loop, with its feedback factor near 0.4, under the fold pole
.ends
