loop gains of every feedback amplifier and of the dc servo, by tian's double injection

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/differentiator.spice

* the channel from its own cells, each loop broken at its amplifier's input port: vLOOP_probe runs
* from the return node LOOP_r to the amplifier input LOOP_f, and iLOOP_probe injects into LOOP_f;
* both are zero at dc, so every loop stays closed while another is measured

vavdd avdd 0 {vdd}
vbias_pd pd 0 0
* the reset also closes the vref filter's bypass, as rst does in the hold phase
vsettle settle 0 {vdd*holdmode}
xbias avdd 0 pd settle vbn vbp vref vped bias

* sequencer phase, with the switch gates at avdd as their drivers give them: fast when fastmode is 1,
* with the acquisition capacitor across ci and h(s) fast; the hold phase adds the reset switch, and
* h(s) stays in normal mode until the reset opens
.param fastmode=0 holdmode=0
vfast fast 0 {vdd*fastmode}
vfastb fastb 0 {vdd*(1-fastmode)}
vrst rst 0 {vdd*holdmode}
vacq acq 0 {vdd*fastmode*(1-holdmode)}
vacqb acqb 0 {vdd*(1-fastmode*(1-holdmode))}

xint int_r int_f vint rst fast fastb vref vbn vbp avdd 0 integrator
vint_probe int_r int_f dc 0 ac 0
iint_probe 0 int_f dc 0 ac 0

xdiff vint diff_r diff_f out vref vbn vbp avdd 0 differentiator
vdiff_probe diff_r diff_f dc 0 ac 0
idiff_probe 0 diff_f dc 0 ac 0

xservo vint servo_r h_r h_f s1_r s1_f s2_r s2_f s3_r s3_f s4_r s4_f vref acq acqb vbn vbp avdd 0 servo
vh_probe h_r h_f dc 0 ac 0
ih_probe 0 h_f dc 0 ac 0
vs1_probe s1_r s1_f dc 0 ac 0
is1_probe 0 s1_f dc 0 ac 0
vs2_probe s2_r s2_f dc 0 ac 0
is2_probe 0 s2_f dc 0 ac 0
vs3_probe s3_r s3_f dc 0 ac 0
is3_probe 0 s3_f dc 0 ac 0
vs4_probe s4_r s4_f dc 0 ac 0
is4_probe 0 s4_f dc 0 ac 0

* two more servos with vint held at each end of its swing, where the stages carry their largest
* currents: into x1 through the stage's nfets when vint is high, out of it through its pfets when low;
* stages 3 and 4 carry 1 nA or less there, as at zero current, so only stages 1 and 2 are measured
* vref is held through TOhm, so the rails follow it through a buffer that draws no current from it
erail_low vint_low rail_low vref 0 1
vrail_low rail_low 0 dc -0.4
erail_high vint_high rail_high vref 0 1
vrail_high rail_high 0 dc 0.4
xrail_low vint_low vh_low lo_sum lo_sum lo1_r lo1_f lo2_r lo2_f lo3 lo3 lo4 lo4 vref acq acqb vbn vbp avdd 0 servo
xrail_high vint_high vh_high hi_sum hi_sum hi1_r hi1_f hi2_r hi2_f hi3 hi3 hi4 hi4 vref acq acqb vbn vbp avdd 0 servo
cvh_low vh_low 0 1p
vlo1_probe lo1_r lo1_f dc 0 ac 0
ilo1_probe 0 lo1_f dc 0 ac 0
vlo2_probe lo2_r lo2_f dc 0 ac 0
ilo2_probe 0 lo2_f dc 0 ac 0
cvh_high vh_high 0 1p
vhi1_probe hi1_r hi1_f dc 0 ac 0
ihi1_probe 0 hi1_f dc 0 ac 0
vhi2_probe hi2_r hi2_f dc 0 ac 0
ihi2_probe 0 hi2_f dc 0 ac 0

* the dc servo loop, broken between the servo's output and g_dc's input
vservo_probe servo_r servo_f dc 0 ac 0
iservo_probe 0 servo_f dc 0 ac 0

xgdc int_r att_r att_f servo_f vref vped vbn vbp avdd 0 gdc
vatt_probe att_r att_f dc 0 ac 0
iatt_probe 0 att_f dc 0 ac 0

* sensor, leakage and loads
.param leak=1n
csense int_r 0 1p
isense 0 int_r dc {leak}
cload out 0 5p
cdc servo_r 0 1p

* operating-point aid as in the other benches: 100 MOhm across ci in series with 1e13 H, which
* resonates with ci at 0.16 Hz and changes the loop gain by 0.13% at 4.4 Hz
raid int_r aid 1e8 noisy=0
laid aid vint 1e13

* in the hold phase ci is shorted, so the servo loop is open and h(s) integrates at dc with nothing
* to hold it, where the real hold phase lasts 200 us; 0.25 MOhm in series with 1e13 H across c2 then
* holds vh near vref and fades above 1 Hz. It is open in the other phases. Newton found no operating
* point at tt with 1 MOhm there.
.param holdaid=1e20
raidh h_r aidh {holdaid} noisy=0
laidh aidh servo_r 1e13

* starting guesses, because the servo closes several open-loop gains at dc
.nodeset v(xbias.pgate)=1.3 v(xbias.ngate)=0.52 v(vref)=0.7
.nodeset v(int_r)=0.7 v(int_f)=0.7 v(vint)=0.7 v(diff_r)=0.7 v(diff_f)=0.7 v(out)=0.7
.nodeset v(servo_r)=0.6 v(servo_f)=0.6 v(att_r)=0.7 v(att_f)=0.7 v(xgdc.s)=1.42
.nodeset v(s1_r)=0.7 v(s2_r)=0.7 v(s3_r)=0.7 v(s4_r)=0.7 v(h_r)=0.7 v(h_f)=0.7
.nodeset v(lo1_r)=0.7 v(lo2_r)=0.7 v(hi1_r)=0.7 v(hi2_r)=0.7
.nodeset v(xservo.xstage1.s)=0.7 v(xservo.xstage2.s)=0.7 v(xservo.xstage3.s)=0.7 v(xservo.xstage4.s)=0.7

* newton from the starting guesses rarely converges here, so give up after 30 iterations and go
* on to gmin stepping, which finds the same operating point in half the time
.option itl1=30

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
* return ratio from voltage injection (tv) and current injection (ti)
define loopgain(tv, ti) (tv * ti - 1) / (tv + ti + 2)

* each case sets the mode and the leakage, then measures its loops one at a time
foreach case 1 2 3 4
  if $case eq 1
    set mode = normal
    set loops = ( int diff att h servo s1 s2 s3 s4 lo1 lo2 hi1 hi2 )
  end
  if $case eq 2
    alterparam leak = -1n
    reset
    set mode = reverse
    set loops = ( att servo )
  end
  if $case eq 3
    alterparam leak = 1n
    alterparam fastmode = 1
    reset
    set mode = fast
    set loops = ( int h servo )
  end
  if $case eq 4
    alterparam holdmode = 1
    alterparam holdaid = 0.25e6
    reset
    set mode = hold
    set loops = ( int h att )
  end

  * every margin fails, and no loop is measured, if the servo has not brought vint back to vref
  op
  let vint_error = abs(v(vint) - v(vref))
  set vint_off = 0
  if vint_error gt 0.05
    set vint_off = 1
    echo "operating point of the $mode case has vint $&vint_error V off vref"
  end

  foreach loop $loops
    if $vint_off = 1
      set pm_{$loop}_{$mode} = -180
      set slow_{$loop}_{$mode} = 0
      set fast_{$loop}_{$mode} = 0
    else
      * the servo loop crosses near 100 Hz, every amplifier loop above 100 kHz
      set fstart = 10k
      set fstop = 100meg
      strcmp differs $loop servo
      if $differs = 0
        set fstart = 1
        set fstop = 1meg
      end
      alter v{$loop}_probe acmag = 1
      ac dec 10 $fstart $fstop
      let tv = -v({$loop}_r) / v({$loop}_f)
      set voltage_plot = $curplot
      alter v{$loop}_probe acmag = 0
      alter i{$loop}_probe acmag = 1
      ac dec 10 $fstart $fstop
      alter i{$loop}_probe acmag = 0
      let ti = -i(v{$loop}_probe) / (1 + i(v{$loop}_probe))
      let loop_gain = loopgain({$voltage_plot}.tv, ti)
      let gain = mag(loop_gain)
      let phase = 180 / pi * ph(loop_gain)
      let crossover = -1
      meas ac crossover when gain=1 fall=1 > /dev/null
      if crossover lt 0
        echo "loop $loop, $mode: no unity-gain crossing found"
        let margin = -180
      else
        meas ac phase_crossover find phase at=crossover > /dev/null
        if phase_crossover gt 0
          let margin = phase_crossover - 180
        else
          let margin = phase_crossover + 180
        end
        echo "loop $loop, $mode: unity gain at $&crossover Hz, phase margin $&margin deg"
      end
      set pm_{$loop}_{$mode} = "$&margin"
      if $differs = 0
        meas ac phase_slow find phase at=4.4 > /dev/null
        meas ac phase_fast find phase at=300 > /dev/null
        set slow_{$loop}_{$mode} = "$&phase_slow"
        set fast_{$loop}_{$mode} = "$&phase_fast"
      end
      destroy $voltage_plot
    end
  end
end

* a decade below its pi zero the servo's loop phase must lie within 30 deg of -180,
* or its integral path is reversed while the margin at crossover still looks healthy
compose deviation values 0 0 0
let deviation[0] = 180 - abs($slow_servo_normal)
let deviation[1] = 180 - abs($slow_servo_reverse)
let deviation[2] = 180 - abs($fast_servo_fast)
echo "servo loop phase a decade below the zero: $slow_servo_normal and $slow_servo_reverse deg normal, $fast_servo_fast deg fast"

compose pm_int values 0 0 0
let pm_int[0] = $pm_int_normal
let pm_int[1] = $pm_int_fast
let pm_int[2] = $pm_int_hold
compose pm_att values 0 0 0 0 0 0 0 0 0 0 0
let pm_att[0] = $pm_att_normal
let pm_att[1] = $pm_att_reverse
let pm_att[2] = $pm_s1_normal
let pm_att[3] = $pm_s2_normal
let pm_att[4] = $pm_s3_normal
let pm_att[5] = $pm_s4_normal
let pm_att[6] = $pm_lo1_normal
let pm_att[7] = $pm_lo2_normal
let pm_att[8] = $pm_hi1_normal
let pm_att[9] = $pm_hi2_normal
let pm_att[10] = $pm_att_hold
compose pm_h values 0 0 0
let pm_h[0] = $pm_h_normal
let pm_h[1] = $pm_h_fast
let pm_h[2] = $pm_h_hold
compose pm_servo values 0 0 0
let pm_servo[0] = $pm_servo_normal
let pm_servo[1] = $pm_servo_reverse
let pm_servo[2] = $pm_servo_fast

let pm_int_deg = vecmin(pm_int)
let pm_diff_deg = $pm_diff_normal
let pm_att_deg = vecmin(pm_att)
let pm_h_deg = vecmin(pm_h)
if vecmax(deviation) gt 30
  echo "servo integral path reversed or integrator too lossy: the phase misses -180 deg by more than 30 deg"
  let pm_servo_deg = -vecmax(deviation)
else
  let pm_servo_deg = vecmin(pm_servo)
end
print pm_int_deg pm_diff_deg pm_att_deg pm_h_deg pm_servo_deg
.endc
.end
