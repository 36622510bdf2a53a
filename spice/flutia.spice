* the compiled sequencer, built by make rtl; d_cosim loads it into icarus
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flutia_seq.vvp"]

.subckt flutia in out dcout pd clk ready avdd avss dvdd dvss
xpor avdd avss dvdd dvss por por_n por
xanalog in out dcout pd_bias rst fast avdd avss dvdd dvss flutia_analog
xseq clk pd por_n rst fast ready_l dvdd dvss flutia_seq
xdready1 ready_l dvss dvss dvdd dvdd readyb sky130_fd_sc_hd__inv_1
xdready2 readyb dvss dvss dvdd dvdd ready sky130_fd_sc_hd__inv_2  ; drives the pin

* bias power-down on avdd, from the pin or the power-on reset
xpdup pd pd_a por avdd avss dvdd dvss level_up
xpdbias pd_a por avss avss avdd avdd pd_bias sky130_fd_sc_hd__or2_1

* wire estimates
cwpor por_n dvss 10f
cwpdbias pd_bias avss 10f
.ends

.subckt flutia_analog in out dcout pd rst fast avdd avss dvdd dvss
xbias avdd avss pd rst_g vbn vbp vref vped bias
xchannel in out dcout rst_g fast_g fastb_g acq_g acqb_g vref vped vbn vbp avdd avss channel

* switch drivers on avdd, every switch open while the bias is down
xrstup rst rst_g pd avdd avss dvdd dvss level_up
xfastup fast fast_g pd avdd avss dvdd dvss level_up

* fastb holds the dummy switch on in through every record, so its driver runs from a filtered avdd
* to keep the supply tone off the input
xrquiet avdd avdd_q avss sky130_fd_pr__res_high_po w=0.35 l=6024 ; 6 MOhm, with xcquiet a corner near 7 kHz
xcquiet avdd_q avss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF, also the charge that switching the gates draws
xfastbp fastb_g fast_g avdd_q avdd_q sky130_fd_pr__pfet_01v8 w=1 l=0.5 ; as the output of level_up
xfastbn fastb_g fast_g avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5

* h(s) fast in acquisition alone
* in the hold phase the reset shorts ci and no loop is closed around the fast path, which would
* integrate op_int's offset onto c2, so the fast path waits for the reset to open
xacqp1 acqm rst_g avdd_q avdd_q sky130_fd_pr__pfet_01v8 w=1 l=0.5 ; nor of rst and fastb, l=0.5 for low leakage through the 6 MOhm
xacqp2 acq_g fastb_g acqm avdd_q sky130_fd_pr__pfet_01v8 w=1 l=0.5
xacqn1 acq_g rst_g avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xacqn2 acq_g fastb_g avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xacqbp acqb_g acq_g avdd_q avdd_q sky130_fd_pr__pfet_01v8 w=1 l=0.5 ; as the fastb driver
xacqbn acqb_g acq_g avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5

* wire estimates
cwrst rst_g avss 20f
cwfast fast_g avss 20f
cwfastb fastb_g avss 10f
cwacq acq_g avss 10f
cwacqb acqb_g avss 10f
.ends
