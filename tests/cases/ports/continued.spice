* the cell's ports over two lines, in capitals
.SUBCKT flutia_seq clk pd por_n
+ rst fast ready DVDD dvss
.ENDS
