* The cells of bench noise/ff_temp_70
* gdc_core, extracted by Magic
.subckt gdc_core in x s mid vh avss
.ends
* bias
.subckt bias avdd avss
.ends
