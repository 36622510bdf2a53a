.subckt flutia_seq clk pd por_n rst fast ready dvdd dvss

* a narrow threshold window keeps unknown states, which icarus takes as extra clock edges, off the logic
.model seq_in adc_bridge(in_low={dvdd/2-0.01} in_high={dvdd/2} rise_delay=1n fall_delay=1n)
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)

ain [clk pd por_n] [clk_d pd_d por_n_d] seq_in
aseq [clk_d pd_d por_n_d] [rst_d fast_d ready_d] seq_logic
aout [rst_d fast_d ready_d] [rst fast ready] seq_out
.ends
