* The cells of bench ac/ss
* gdc_core, extracted by Magic
.subckt gdc_core in x s mid vh avss
.ends
* bias
.subckt bias avdd avss
.ends
