integrator op-amp block bench: loop gain, noise and supply rejection in the integrator cell

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/differentiator.spice

vavdd avdd 0 dc {vdd} ac 0
vpd pd 0 0
vsettle settle 0 0
xbias avdd 0 pd settle vbn vbp vref vped bias

* integrator broken at op_int's input, loaded by the differentiator, with the sensor and no g_dc,
* so that the noise at the input is op_int's own
.param fastmode=0
vrst rst 0 0
vfast fast 0 {dvdd*fastmode}
vfastb fastb 0 {dvdd*(1-fastmode)}
xint in amp vint rst fast fastb vref vbn vbp avdd 0 integrator
vprobe in amp dc 0 ac 0
iprobe 0 amp dc 0 ac 0
xdiff vint dn dn out vref vbn vbp avdd 0 differentiator
cload out 0 5p
csense in 0 1p

* dc feedback for the operating point only, in place of the servo
raid vint aid 1e8 noisy=0
laid aid in 1e13
.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(in)=0.7 v(vint)=0.7

.control
define loopgain(tv, ti) (tv * ti - 1) / (tv + ti + 2)
op
let offset_mv = 1000 * (v(amp) - v(vref))
let supply_ua = -i(vavdd) * 1e6
print offset_mv supply_ua

foreach mode 0 1
  alterparam fastmode = $mode
  reset
  alter vprobe acmag = 1
  ac dec 20 10 100meg
  let tv = -v(in) / v(amp)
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
  echo "fast = $mode"
  print crossover_mhz margin
end
alterparam fastmode = 0
reset

* input-referred noise of op_int, referred to the probe in series with its input
noise v(vint) vprobe dec 20 1k 200k
destroy $curplot
let nv = inoise_spectrum * 1e9
* twenty points a decade from 1 kHz
let noise_10k_nv = nv[20]
let noise_100k_nv = nv[40]
print noise_10k_nv noise_100k_nv

* supply rejection at 100 kHz, against the gain from the input probe
alter vavdd acmag = 1
ac lin 1 100k 100k
let supply_gain = mag(v(vint))
set supply_plot = $curplot
alter vavdd acmag = 0
alter vprobe acmag = 1
ac lin 1 100k 100k
let probe_gain = mag(v(vint))
let psrr_db = 20 * log10(probe_gain / {$supply_plot}.supply_gain)
print psrr_db
.endc
.end
