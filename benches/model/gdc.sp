g_dc with its pedestal against vh, in held at vref as at the integrator's input

.include $ROOT/spice/gdc.spice

* vref filter bypassed, so that vref comes straight from its ladder at dc
xbias avdd 0 pd settle vbn vbp vref vped bias
vavdd avdd 0 {vdd}
vpd pd0 0 0
rpd pd0 pd 1k
vsettle settle0 0 {vdd}
rsettle settle0 settle 1k

* op_att holds x; the ammeter holds in on a copy of vref and reads what g_dc and the pedestal put into it
xgdc in x x vh vref vped vbn vbp avdd 0 gdc
ein inref 0 vref 0 1
vin in inref 0
vvh vhsrc 0 0.6
rvh vhsrc vh 1k

.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(x)=0.7 v(xgdc.s)=1.42

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
dc vvh 0.2 1.4 50m
wrdata gdc_sweep.dat i(vin) v(vref)
.endc
.end
