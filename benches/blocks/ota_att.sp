g_dc op-amp block bench: op_att's loop and swing in the gdc cell, noise at x

.include $ROOT/spice/gdc.spice
.include $ROOT/spice/integrator.spice

vavdd avdd 0 dc {vdd} ac 0
vpd pd 0 0
vsettle settle 0 0
xbias avdd 0 pd settle vbn vbp vref vped bias

* g_dc with its loop broken at op_att's input, the sensor node held by the integrator cell, and vh
* set dvh from vref, which puts 125 nA through t_att at 0.25 V
.param dvh=0.25
vrst rst 0 0
vfast fast 0 0
vfastb fastb 0 {dvdd}
xint in in vint rst fast fastb vref vbn vbp avdd 0 integrator
csense in 0 1p
raid vint aid 1e8 noisy=0
laid aid in 1e13
xgdc in x amp vh vref vped vbn vbp avdd 0 gdc
vprobe x amp dc 0 ac 0
iprobe 0 amp dc 0 ac 0
evh vh vh_offset vref 0 1
vdvh vh_offset 0 {dvh}
.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7 v(in)=0.7 v(vint)=0.7 v(x)=0.7

.control
define loopgain(tv, ti) (tv * ti - 1) / (tv + ti + 2)
foreach step 0.25 -0.25
  alterparam dvh = $step
  reset
  op
  let s_v = v(xgdc.s)
  let x_error_mv = 1000 * (v(amp) - v(vref))
  echo "vh - vref = $step V"
  print s_v x_error_mv
  alter vprobe acmag = 1
  ac dec 20 10 100meg
  let tv = -v(x) / v(amp)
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
end

* op_att's input noise over the band, referred to the probe at its input
noise v(xgdc.s) vprobe dec 20 100 100k

let noise_uv = inoise_total * 1e6
print noise_uv
.endc
.end
