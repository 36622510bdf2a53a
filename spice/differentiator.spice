.subckt differentiator vint dn amp out vref vbn vbp avdd avss

* amp is op_diff's inverting input, tied to dn by the channel; zt = rd cd / ci
xcd dn vint sky130_fd_pr__cap_mim_m3_1 w=49.3 l=49.3  ; 5 pF, bottom plate on the driven node
xopdiff vref amp out vbn vbp avdd avss ota_miller
xrda out rdm avss sky130_fd_pr__res_high_po w=0.35 l=1056  ; 2.1 MOhm in all, with cd 100 MOhm untrimmed
xrdb rdm dn avss sky130_fd_pr__res_high_po w=0.35 l=1056
xcf out dn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  ; 0.2 pF, rd cf pole at 400 kHz

* wire estimates
cwdn dn avss 20f
cwout out avss 30f
.ends
