.subckt flutia_seq clk pd por_n rst ready fast dvdd dvss
aseq [clk pd por_n] [rst ready fast] seq_logic
.ends flutia_seq
