* interface cell with notes inside its card
.SUBCKT Flutia_Seq clk pd
* outputs follow the inputs
+ por_n rst ; reset out
  + fast ready $ last signal
+ DVDD dvss params: vdd=1.8
.ends
