servo chain and h(s), driven at vint from op_int's place

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice

xbias avdd 0 pd settle vbn vbp vref vped bias
vavdd avdd 0 {vdd}
vpd pd0 0 0
rpd pd0 pd 1k
vsettle settle0 0 {vdd}
rsettle settle0 settle 1k

* vint follows a buffered copy of vref through 1 kOhm, so that the drive's current stays off vref
* vh drives g_dc's gate and the pin's load, as in the channel; g_dc's in sits on the same copy of vref
xservo vint vh sum sum x1 x1 x2 x2 x3 x3 x4 x4 vref fast fastb vbn vbp avdd 0 servo
evint vintsrc vvintn vref 0 1
vvint vvintn 0 dc 0 ac 1
rvint vintsrc vint 1k
xgdc in x x vh vref vped vbn vbp avdd 0 gdc
ein inref 0 vref 0 1
vin in inref 0
cvh vh 0 1p
iinj 0 sum dc 0 ac 0

vfast fast0 0 0
rfast fast0 fast 1k
vfastb fastb0 0 {dvdd}
rfastb fastb0 fastb 1k
.csparam dvdd_v = {dvdd}

* op_h has no dc path of its own; this one is open above 1 Hz
raidh sum aidh 1e10 noisy=0
laidh aidh vh 1e13

.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(vh)=0.7 v(sum)=0.7
.nodeset v(x1)=0.7 v(x2)=0.7 v(x3)=0.7 v(x4)=0.7 v(x)=0.7 v(xgdc.s)=1.42
.nodeset v(xservo.xstage1.s)=0.7 v(xservo.xstage2.s)=0.7 v(xservo.xstage3.s)=0.7 v(xservo.xstage4.s)=0.7

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
* h(s) between its zero and the crossover, then c2 alone from a current into the summing node
ac lin 1 30 30
let h = v(vh) / v(vint)
let h30_re = real(h)
let h30_im = imag(h)
let h30_hz = real(frequency)
print h30_re h30_im h30_hz
set h30 = ( $&h30_re $&h30_im )
alter vvint ac = 0
alter iinj ac = 1
ac lin 1 30 30
let z = v(vh) - v(vint) * ($h30[1] + j($h30[2]))
let zc2_re = real(z)
let zc2_im = imag(z)
print zc2_re zc2_im

* fast mode; the fast path's dc gain would take op_h's offset to a rail through the aid's 10 GOhm
alter raidh resistance = 1e6
alter iinj ac = 0
alter vvint ac = 1
alter vfast dc = $&dvdd_v
alter vfastb dc = 0
ac lin 1 1k 1k
let h = v(vh) / v(vint)
let hfast_re = real(h)
let hfast_im = imag(h)
let hfast_hz = real(frequency)
print hfast_re hfast_im hfast_hz
.endc
.end
