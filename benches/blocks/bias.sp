bias block bench, loaded by the channel's op-amps

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/differentiator.spice

vavdd avdd 0 dc {vdd} ac 1
vpd pd0 0 0
rpd pd0 pd 1k
vsettle settle0 0 0
rsettle settle0 settle 1k
xbias avdd 0 pd settle vbn vbp vref vped bias

* the bias's loads are the channel's own blocks, released, with the sensor node driven at 1 nA
vrst rst 0 0
vfast fast 0 0
vfastb fastb 0 {dvdd}
xint in in vint rst fast fastb vref vbn vbp avdd 0 integrator
xdiff vint dn dn out vref vbn vbp avdd 0 differentiator
xservo vint vh sum sum x1 x1 x2 x2 x3 x3 x4 x4 vref fast fastb vbn vbp avdd 0 servo
xgdc in x x vh vref vped vbn vbp avdd 0 gdc
csense in 0 1p
isense 0 in dc 1n
cload out 0 5p
raid in aid 1e8 noisy=0
laid aid vint 1e13
.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(in)=0.7 v(vint)=0.7 v(x)=0.7 v(sum)=0.7

.control
op
let core_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let unit_n_ua = @m.xbias.xn3.msky130_fd_pr__nfet_01v8[id] * 1e6
let unit_p_ua = -@m.xbias.xp4.msky130_fd_pr__pfet_01v8[id] * 1e6
let pedestal_na = @m.xgdc.xped.msky130_fd_pr__nfet_01v8[id] * 1e9
let vref_v = v(vref)
let vped_v = v(vped)
let supply_ua = -i(vavdd) * 1e6
print core_ua unit_n_ua unit_p_ua pedestal_na vref_v vped_v supply_ua

* vref's ripple for a tone on avdd, through its filter
ac lin 1 100k 100k
let vref_ripple_uv_per_10mv = mag(v(vref)) * 0.01 * 1e6
print vref_ripple_uv_per_10mv
.endc
.end
