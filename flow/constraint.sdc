current_design flutia_seq

# 100 kHz from an off-chip source, 5 ns edges through 1 kOhm
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_input_transition 5 [all_inputs]

# pd and por_n change with no relation to clk. They set the reset at once and the
# two-flop synchronizer takes its release, so the path keeps a bound and no hold check.
set_input_delay 0 -clock clk [get_ports {pd por_n}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {pd por_n}]
set_false_path -hold -from [get_ports {pd por_n}]

# outputs drive the switch drivers (sky130_fd_sc_hd__inv_1 on dvdd)
set inverter_input [lindex [get_lib_pins */sky130_fd_sc_hd__inv_1/A] 0]
set_load [get_property $inverter_input capacitance] [all_outputs]
set_output_delay 0 -clock clk [all_outputs]
