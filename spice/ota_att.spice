.subckt ota_att inp inn out vbn vbp avdd avss

* input stage
xptail tail vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=3 mult=3 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; three unit sources, 3 uA
xpin1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; weak inversion, small load on x
xpin2 first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; matches xpin1
xnload1 mirror mirror avss avss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; long and low gm, nfet flicker sets the input noise
xnload2 first mirror avss avss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; matches xnload1

* output stage
xnout out first avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; weak inversion, gm for the second pole
xpout out vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; four unit sources, 4 uA, sources 0.5 uA at 0.1 V from avdd
xrz first zero avss sky130_fd_pr__res_high_po w=0.35 l=8 ; about 1/gm of xnout
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.2 pF, loop unity gain above 1 MHz at ss
.ends
