integrator output at the operating point, 1 nA leakage of either sign

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice
.include $ROOT/benches/op_aid.inc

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

* sensor and loads
csense in 0 1p
isense 0 in dc 1n
cload out 0 5p
cdc dcout 0 1p

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
* from zero to 1 nA of either sign, the second point starting from the first; the
* operating-point aid carries 10 pA a mV of vint - in, so a servo that has lost its hold (g_dc's x or
* op_h's summing node off vref) would still read a modest offset, and prints a failing one instead
dc isense 0 1n 1n
let offset = 1000 * (v(xdut.xchannel.vint) - v(xdut.vref))
let last = length(offset) - 1
let offset_mv = offset[last]
let x_error = abs(v(xdut.xchannel.x)[last] - v(xdut.vref)[last])
let sum_error = abs(v(xdut.xchannel.sum)[last] - v(xdut.vref)[last])
if (x_error gt 0.01) or (sum_error gt 0.01)
  echo "servo not holding at +1 nA: x off vref by $&x_error V, summing node by $&sum_error V"
  let offset_mv = 1000
end
let vh_pos = v(dcout)[last]
set plot_positive = $curplot
print offset_mv

dc isense 0 -1n -1n
let offset = 1000 * (v(xdut.xchannel.vint) - v(xdut.vref))
let last = length(offset) - 1
let offset_mv = offset[last]
let x_error = abs(v(xdut.xchannel.x)[last] - v(xdut.vref)[last])
let sum_error = abs(v(xdut.xchannel.sum)[last] - v(xdut.vref)[last])
if (x_error gt 0.01) or (sum_error gt 0.01)
  echo "servo not holding at -1 nA: x off vref by $&x_error V, summing node by $&sum_error V"
  let offset_mv = 1000
end
print offset_mv

* leakage read from dcout through the nominal 10 nS of G_DC
let leak_read_na = ({$plot_positive}.vh_pos - v(dcout)[last]) * 1e-8 / 2 * 1e9
print leak_read_na
.endc
.end
