.subckt flutia_seq clk pd rst fast ready dvdd dvss
.ends
