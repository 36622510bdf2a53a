* cells
.subckt flutia_seq clk pd por_n rst
+ fast ready dvdd dvss
aseq [clk pd por_n] [rst fast ready] seq_logic
.ends flutia_seq
