* the compiled sequencer, built by make rtl; d_cosim loads it into icarus
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/flutia_seq.vvp"]

.subckt flutia in out dcout pd clk ready avdd avss dvdd dvss
xpor avdd avss dvdd dvss por por_n por
xanalog in out dcout pd_bias rst fast avdd avss dvdd dvss flutia_analog
xseq clk pd por_n rst fast ready_l dvdd dvss flutia_seq
xdready1 ready_l dvss dvss dvdd dvdd readyb sky130_fd_sc_hd__inv_1
xdready2 readyb dvss dvss dvdd dvdd ready sky130_fd_sc_hd__inv_2  ; drives the pin

* bias power-down on avdd, from the pin or the power-on reset
xpdbias pd por avss avss avdd avdd pd_bias sky130_fd_sc_hd__or2_1

* wire estimates
cwpor por_n dvss 10f
cwpdbias pd_bias avss 10f
.ends

.subckt flutia_analog in out dcout pd rst fast avdd avss dvdd dvss
xbias avdd avss pd rst_g vbn vbp vref vped bias
xchannel in out dcout rst_g fast_g fastb_g vref vped vbn vbp avdd avss channel

* switch drivers on dvdd
xdrst1 rst dvss dvss dvdd dvdd rstb sky130_fd_sc_hd__inv_1
xdrst2 rstb dvss dvss dvdd dvdd rst_g sky130_fd_sc_hd__inv_1
xdfast1 fast dvss dvss dvdd dvdd fastb_g sky130_fd_sc_hd__inv_1
xdfast2 fastb_g dvss dvss dvdd dvdd fast_g sky130_fd_sc_hd__inv_1

* wire estimates
cwrst rst_g dvss 20f
cwfast fast_g dvss 20f
cwfastb fastb_g dvss 10f
.ends
