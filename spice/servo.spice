.subckt servo vint vh sum amp x1 amp1 x2 amp2 x3 amp3 x4 amp4 vref fast fastb vbn vbp avdd avss

* each amplifier input is a port, tied by the channel to the node it holds: amp to sum for op_h,
* ampN to xN for stage N

* integral path: r0 and four attenuators, 7 MOhm x 5 x 10 x 10 x 20 = 70 GOhm
xr0a vint r0m avss sky130_fd_pr__res_high_po w=0.35 l=3514  ; 7 MOhm in all, stage 1 under 80 nA at full swing, and a light load on op_int
xr0b r0m x1 avss sky130_fd_pr__res_high_po w=0.35 l=3514
xstage1 x1 amp1 x2 vref vbn vbp avdd avss attenuator ratio=5
xstage2 x2 amp2 x3 vref vbn vbp avdd avss attenuator_low ratio=10
xstage3 x3 amp3 x4 vref vbn vbp avdd avss attenuator_low ratio=10
xstage4 x4 amp4 sum vref vbn vbp avdd avss attenuator_low ratio=20  ; four inversions, so the integral keeps its sign

* proportional path and integrator
xc1 vint sum sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 51 fF, pi zero at 44 Hz with 70 GOhm
xoph vref amp vh vbn vbp avdd avss ota_att
xc2 sum c2b sky130_fd_pr__cap_mim_m3_1 w=65.4 l=65.4  ; 8.8 pF, crossover at 90 Hz with 10 nS

* fast mode
* the fast integral path feeds the summing node directly, because a path through stage 4 alone
* inverts once and would reverse the loop
xrs c2b vh avss sky130_fd_pr__res_high_po w=0.35 l=4950  ; 4.9 MOhm, zero at 3.7 kHz with c2, a quarter of the fast crossover, so acquisition settles without ringing
xcs c2b vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF, keeps op_h's loop from the pole of rs on the summing node, its own pole with rs at 160 kHz
xsws c2b vh fastb avss switch_n
xrf vint rfm avss sky130_fd_pr__res_high_po w=0.35 l=247  ; 0.25 MOhm, proportional gain 20 with rs, crossover near 15 kHz
xswf1 rfm tee fast avss switch_n
xswf2 tee sum fast avss switch_n
xswt tee x4 fastb avss switch_n  ; holds the tee at stage 4's virtual ground in normal mode, so xswf2 sees no voltage and xswf1's leak is divided by 20

* wire estimates
cwsum sum avss 10f
cwvh vh avss 30f
.ends
