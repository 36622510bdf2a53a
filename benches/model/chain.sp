servo chain's current against vint, driven from op_int's place

.include $ROOT/spice/servo.spice

xbias avdd 0 pd settle vbn vbp vref vped bias
vavdd avdd 0 {vdd}
vpd pd0 0 0
rpd pd0 pd 1k
vsettle settle0 0 {vdd}
rsettle settle0 settle 1k

* vint follows a buffered copy of vref through 1 kOhm, so that the drive's current stays off vref
* vh is left without g_dc, whose gate draws no dc current and would only slow each point
xservo vint vh sum sum x1 x1 x2 x2 x3 x3 x4 x4 vref fast fastb vbn vbp avdd 0 servo
evint vintsrc vvintn vref 0 1
vvint vvintn 0 dc 0
rvint vintsrc vint 1k
cvh vh 0 1p

vfast fast0 0 0
rfast fast0 fast 1k
vfastb fastb0 0 {dvdd}
rfastb fastb0 fastb 1k

* op_h has no dc path of its own; this one reads the chain's current
raidh sum aidh 1e10 noisy=0
laidh aidh vh 1e13

.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(vh)=0.7 v(sum)=0.7
.nodeset v(x1)=0.7 v(x2)=0.7 v(x3)=0.7 v(x4)=0.7
.nodeset v(xservo.xstage1.s)=0.7 v(xservo.xstage2.s)=0.7 v(xservo.xstage3.s)=0.7 v(xservo.xstage4.s)=0.7

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
* chain current against vint - vref, past both of op_int's limits
dc vvint -1.0 1.4 50m
let ichain = (v(sum) - v(vh)) / @raidh[resistance]
let drive = v(vint) - v(vref)
wrdata servo_chain.dat drive ichain
.endc
.end
