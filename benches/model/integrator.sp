integrator and differentiator with their loads, the servo loop open at g_dc's gate

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/differentiator.spice

xbias avdd 0 pd rst vbn vbp vref vped bias
vavdd avdd 0 {vdd}
vpd pd0 0 0
rpd pd0 pd 1k

* the channel's blocks as the channel joins them, with g_dc's gate held where it rests at zero leakage
xint in in vint rst fast fastb vref vbn vbp avdd 0 integrator
xdiff vint dn dn out vref vbn vbp avdd 0 differentiator
xservo vint vh sum sum x1 x1 x2 x2 x3 x3 x4 x4 vref fast fastb vbn vbp avdd 0 servo
xgdc in x x vhg vref vped vbn vbp avdd 0 gdc
vvhg vhg0 0 {vh_rest}
rvhg vhg0 vhg 1k
cvh vh 0 1p

* sensor, output load, small-signal source and a step of either sign
.param sign=1
csense in 0 1p
isense 0 in dc 0 ac 1
istep 0 in pwl(0 0 50u 0 51u {sign*1n})
cload out 0 5p

vrst rst0 0 0
rrst rst0 rst 1k
vfast fast0 0 0
rfast fast0 fast 1k
vfastb fastb0 0 {dvdd}
rfastb fastb0 fastb 1k
.csparam dvdd_v = {dvdd}

* dc paths for op_int and op_h, open above 1 Hz
raid in aid 1e8 noisy=0
laid aid vint 1e13
raidh sum aidh 1e10 noisy=0
laidh aidh vh 1e13

.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(in)=0.7 v(vint)=0.7 v(dn)=0.7 v(out)=0.7
.nodeset v(vh)=0.7 v(sum)=0.7 v(x)=0.7 v(xgdc.s)=1.42 v(x1)=0.7 v(x2)=0.7 v(x3)=0.7 v(x4)=0.7
.nodeset v(xservo.xstage1.s)=0.7 v(xservo.xstage2.s)=0.7 v(xservo.xstage3.s)=0.7 v(xservo.xstage4.s)=0.7

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
* ci from vint per ampere into in, and the differentiator from out against vint
ac lin 1 10k 10k
let zin_re = real(v(vint))
let zin_im = imag(v(vint))
let hd = v(out) / v(vint)
let hd_re = real(hd)
let hd_im = imag(hd)
let zin_hz = real(frequency)
print zin_re zin_im hd_re hd_im zin_hz

* acquisition capacitor switched across ci
alter vfast dc = $&dvdd_v
alter vfastb dc = 0
alter raidh resistance = 1e6
ac lin 1 10k 10k
let zfast_re = real(v(vint))
let zfast_im = imag(v(vint))
let zfast_hz = real(frequency)
print zfast_re zfast_im zfast_hz

* op_int's output limits under a 1 nA step of each sign, with the loads of the channel
reset
tran 2u 0.4m
let vint_low = v(vint)[length(v(vint)) - 1] - v(vref)[length(v(vref)) - 1]
print vint_low
alterparam sign = -1
reset
tran 2u 0.4m
let vint_high = v(vint)[length(v(vint)) - 1] - v(vref)[length(v(vref)) - 1]
print vint_high
.endc
.end
