* The cells of bench noise/tt_temp_0
* gdc_core, extracted by Magic
.subckt gdc_core in x s mid vh avss
.ends
* bias
.subckt bias avdd avss
.ends
