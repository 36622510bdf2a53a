.subckt integrator in amp vint rst fast fastb vref vbn vbp avdd avss

* amp is op_int's inverting input, tied to in by the channel; the stab bench breaks the loop there
xopint vref amp vint vbn vbp avdd avss ota_fc
xci in vint sky130_fd_pr__cap_mim_m3_1 w=7 l=7  ; 100 fF, sets the input's charge gain
xswrst in vint rst avss switch_n

* acquisition capacitor, switched on both plates
xswacqa in acqa fast avss switch_n fingers=4  ; four in parallel, so the switches' pole with cacq sits well above op_int's crossover
xcacq acqa acqb sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2  ; 2 pF, slows vint while the fast loop learns the leakage
xswacqb acqb vint fast avss switch_n fingers=4
xdummy in in fastb avss switch_n fingers=2  ; half of xswacqa with both ends on in, takes back its channel charge and gate overlap at release

* wire estimates
cwin in avss 30f
cwvint vint avss 50f
.ends
