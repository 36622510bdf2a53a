.subckt flutia_seq clk por_n pd rst fast ready dvdd dvss
.ends
