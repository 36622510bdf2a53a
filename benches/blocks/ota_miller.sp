differentiator op-amp block bench: loop gain, noise, swing and supply rejection in the differentiator cell

.include $ROOT/spice/differentiator.spice

vavdd avdd 0 dc {vdd} ac 0
vpd pd 0 0
vsettle settle 0 0
xbias avdd 0 pd settle vbn vbp vref vped bias

* vint driven from vref through the source resistance that op_int's output gives, loop broken at op_diff's input
vvint drive 0 dc 0 ac 0
evint vdrive drive vref 0 1
rvint vdrive vint 100
xdiff vint dn amp out vref vbn vbp avdd 0 differentiator
vprobe dn amp dc 0 ac 0
iprobe 0 amp dc 0 ac 0
cload out 0 5p
iload 0 dn dc 0

.control
define loopgain(tv, ti) (tv * ti - 1) / (tv + ti + 2)
op
let offset_mv = 1000 * (v(amp) - v(vref))
let supply_ua = -i(vavdd) * 1e6
print offset_mv supply_ua

alter vprobe acmag = 1
ac dec 20 10 100meg
let tv = -v(dn) / v(amp)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 100meg
alter iprobe acmag = 0
let ti = -i(vprobe) / (1 + i(vprobe))
let loop_gain = loopgain({$voltage_plot}.tv, ti)
let gain = mag(loop_gain)
let phase = 180 / pi * ph(loop_gain)
meas ac crossover when gain=1 fall=1 > /dev/null
meas ac phase_crossover find phase at=crossover > /dev/null
let margin = 180 - abs(phase_crossover)
let crossover_mhz = crossover / 1e6
print crossover_mhz margin

* input-referred noise of op_diff
noise v(out) vprobe dec 20 1k 200k
destroy $curplot
let nv = inoise_spectrum * 1e9
* twenty points a decade from 1 kHz
let noise_100k_nv = nv[40]
print noise_100k_nv

* output swing: 0.25 uA through rd either way, and op_diff's input error at each end
dc iload -0.25u 0.25u 0.25u
let error_mv = 1000 * (v(amp) - v(vref))
let out_high = v(out)[0]
let error_high_mv = error_mv[0]
let out_low = v(out)[2]
let error_low_mv = error_mv[2]
print out_low error_low_mv out_high error_high_mv

* supply rejection at 100 kHz, as out ripple for 10 mV on avdd
alter vavdd acmag = 1
ac lin 1 100k 100k
let out_ripple_mv = mag(v(out)) * 0.01 * 1000
print out_ripple_mv
.endc
.end
