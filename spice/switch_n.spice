.subckt switch_n a b gate avss fingers=1
xm1 a gate b avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m={fingers} mult={fingers}  ; minimum size, least charge injection
.ends
