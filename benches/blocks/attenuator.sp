attenuator stage 1 block bench: current limit each way and ratio at small current

vavdd avdd 0 {vdd}
vss avss 0 0
vpd pd0 0 0
rpd pd0 pd 1k
vsettle settle0 0 0
rsettle settle0 settle 1k
xbias avdd avss pd settle vbn vbp vref vped bias

* current into x1, swept past what r0 passes at vint's rails
iin 0 x1 dc 0

* stage under test, loaded by stage 2, with its loop broken at its op-amp input for tian's double
* injection; both probes are zero at dc
xstage1 x1 amp1 x2 vref vbn vbp avdd avss attenuator ratio=5
vprobe x1 amp1 dc 0 ac 0
iprobe 0 amp1 dc 0 ac 0
vout x2 x2m 0
xstage2 x2m x2m x3 vref vbn vbp avdd avss attenuator_low ratio=10

* stage 2 feeds a transimpedance stage that holds x3 at vref, as stage 3 would
xterm vref x3 term vbn vbp avdd avss ota_att
xrterm term x3 avss sky130_fd_pr__res_high_po w=0.35 l=1000

.option itl2=400
.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7
.nodeset v(x1)=0.7 v(x2)=0.7 v(x2m)=0.7 v(x3)=0.7 v(term)=0.7
.nodeset v(xstage1.s)=0.7 v(xstage2.s)=0.7

.control
op
let vr = v(vref)
set vrefv = "$&vr"
echo "vref_v = $vrefv"

* current into x1 (positive) and out of it (negative)
dc iin -180n 180n 1n
let iout = -i(vout)
let limit_into_na = vecmax(iout) * 1e9
let limit_out_of_na = vecmax(-iout) * 1e9
let s_min_v = vecmin(v(xstage1.s))
let s_max_v = vecmax(v(xstage1.s))
let x1_error_mv = vecmax(abs(v(x1) - $vrefv)) * 1e3
print limit_into_na limit_out_of_na s_min_v s_max_v x1_error_mv

* output current left when no current enters x1, from the offsets between the stages
let zero_out_pa = iout[180] * 1e12
print zero_out_pa

* ratio and loop margin with 5 nA each way, near the steady state of a 1 nA leakage, and with the
* largest current that r0 passes each way at ff
define loopgain(tv, ti) (tv * ti - 1) / (tv + ti + 2)
foreach case 1 2 3 4
  if $case eq 1
    set drive = 5n
  end
  if $case eq 2
    set drive = -5n
  end
  if $case eq 3
    set drive = 170n
  end
  if $case eq 4
    set drive = -115n
  end
  alter iin dc = $drive
  op
  let ratio = $drive / -i(vout)
  let s_level = v(xstage1.s)
  set ratio_{$case} = "$&ratio"
  set s_{$case} = "$&s_level"

  alter vprobe acmag = 1
  ac dec 10 1 100meg
  let tv = -v(x1) / v(amp1)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 10 1 100meg
  alter iprobe acmag = 0
  let ti = -i(vprobe) / (1 + i(vprobe))
  let loop_gain = loopgain({$voltage_plot}.tv, ti)
  let gain = mag(loop_gain)
  let phase = 180 / pi * ph(loop_gain)
  let crossover = -1
  let phase_crossover = 0
  meas ac crossover when gain=1 fall=1 > /dev/null
  meas ac phase_crossover find phase at=crossover > /dev/null
  if crossover lt 0
    let margin = -1
  else
    if phase_crossover gt 0
      let margin = phase_crossover - 180
    else
      let margin = phase_crossover + 180
    end
  end
  set margin_{$case} = "$&margin"
  echo "$drive into x1: unity loop gain at $&crossover Hz"
end

let ratio_small_into = $ratio_1
let ratio_small_out_of = $ratio_2
let s_small_into_v = $s_1
let s_small_out_of_v = $s_2
let s_full_into_v = $s_3
let s_full_out_of_v = $s_4
let pm_small_into_deg = $margin_1
let pm_small_out_of_deg = $margin_2
let pm_full_into_deg = $margin_3
let pm_full_out_of_deg = $margin_4
print ratio_small_into ratio_small_out_of s_small_into_v s_small_out_of_v s_full_into_v s_full_out_of_v
print pm_small_into_deg pm_small_out_of_deg pm_full_into_deg pm_full_out_of_deg
.endc
.end
