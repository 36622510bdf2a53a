.subckt flutia_seq clk pd rst fast ready dvdd dvss
aseq [clk pd] [rst fast ready] seq_logic
.ends flutia_seq
