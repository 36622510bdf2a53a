recovery of the released channel from a 1 nA leakage step

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice
.include $ROOT/benches/op_aid.inc

* sign of the step, leakage before it (nA), step time and length of the record
.param sign=1 start=0 tstep=2m tstop=400m
.csparam tstep={tstep} tstop={tstop}

* released state: reset open, servo in normal mode
xdut in out dcout pd rst fast avdd 0 dvdd 0 flutia_analog
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd0 0 0
rpd pd0 pd 1k
vrst rst0 0 0
rrst rst0 rst 1k
vfast fast0 0 0
rfast fast0 fast 1k

* sensor with a 1 us leakage edge, and loads
* the leakage also carries the aid's current at the operating point, so that the state found
* with the aid is at rest once the aid is open; the step itself is exactly 1 nA
.param aid_leakage=0
csense in 0 1p
isense 0 in pwl(0 {start*1n+aid_leakage} {tstep} {start*1n+aid_leakage} {tstep+1u} {(start+sign)*1n+aid_leakage})
cload out 0 5p
cdc dcout 0 1p

* the servo's high-gain nodes and vref, held at their settled values while the transient's operating
* point is found and then released; the aid is open by then, so that no aid current flows in the record
* vref is held too, because its filter leaves it loosely defined at dc and it can settle elsewhere
.param hold_vint=0.7 hold_dcout=0.6 hold_sum=0.7 hold_vref=0.7
.ic v(xdut.xchannel.vint)={hold_vint} v(dcout)={hold_dcout} v(xdut.xchannel.sum)={hold_sum}
.ic v(xdut.vref)={hold_vref}

.control
* settled state with the operating-point aid
op
let vint_op = v(xdut.xchannel.vint)
let aid = (v(xdut.xchannel.vint) - v(in)) / @raid[resistance]
echo "operating point: vint $&vint_op V, aid current $&aid A"
alterparam aid_leakage = $&aid
let hold = v(xdut.xchannel.vint)
alterparam hold_vint = $&hold
let hold = v(dcout)
alterparam hold_dcout = $&hold
let hold = v(xdut.xchannel.sum)
alterparam hold_sum = $&hold
let hold = v(xdut.vref)
alterparam hold_vref = $&hold
reset
alter raid resistance = 1e20

save v(xdut.xchannel.vint) v(xdut.vref) v(dcout)
tran 10u $&tstop 0 20u
let t_rail = tstep + 2e-3
let verr = abs(v(xdut.xchannel.vint) - v(xdut.vref))

* a failed measure keeps its old value, so each starts from one that it cannot take
let t_quiet = tstep / 4
let start_early = -1
let start_late = -1
let rail = -1
let t_leave = -1
let t_back = -1
let end_error = 1
meas tran start_early find verr at=t_quiet > /dev/null
meas tran start_late find verr at=tstep > /dev/null
meas tran rail find verr at=t_rail > /dev/null
let leave_level = rail - 0.05
meas tran t_leave when verr=leave_level fall=1 td=t_rail > /dev/null
meas tran t_back when verr=0.05 cross=last > /dev/null
meas tran end_error find verr at=tstop > /dev/null
* the holds are released at zero time with a short glitch, so the start is judged after it
let start_offset_mv = start_late * 1000
let start_drift_mv = (start_late - start_early) * 1000

if (rail lt 0.2) or (t_leave le 0) or (t_back le t_leave) or (end_error ge 0.05)
  echo "vint did not rail and return within 50 mV of vref: rail $&rail V, leaves at $&t_leave s, back at $&t_back s, ends $&end_error V off"
else
  let dcout_start = -1
  let dcout_leave = -1
  meas tran dcout_start find v(dcout) at=t_rail > /dev/null
  meas tran dcout_leave find v(dcout) at=t_leave > /dev/null
  let recover_ms = (t_back - tstep) * 1000
  let slew_mv_per_ms = (dcout_leave - dcout_start) / (t_leave - t_rail)
  let rail_mv = rail * 1000
  print start_offset_mv start_drift_mv rail_mv recover_ms slew_mv_per_ms
end
.endc
.end
