* The cells of bench dcop
* bias
.subckt bias avdd avss
.ends
