.subckt flutia_seq_core clk pd por_n rst fast ready dvdd dvss
.ends flutia_seq_core
