.subckt gdc in x amp vh vref vped vbn vbp avdd avss

* op_att holds x at vref by driving the pair's sources and wells; amp is its input, tied to x by the channel
xopatt vref amp s vbn vbp avdd avss ota_att
xcore in x s mid vh avss gdc_core

* r_att midpoint filter
xcmid mid avss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 2 pF, pole near 160 kHz on vh ripple

* pedestal sink
xped in vped avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; 0.5 nA, small for its shot noise; above it the nfet partners in gdc_core drain the rest
.ends
