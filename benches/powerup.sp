wake-up from a supply ramp in either order, and a power-down pulse in mid-sequence

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice

* order 0 ramps avdd first, order 1 dvdd first; the later supply is up at 300 us
.param order = 0
.param avdd_start = {order * 200u}
.param dvdd_start = {(1 - order) * 200u}

xdut in out dcout pd clk ready avdd 0 dvdd 0 flutia
vavdd avdd 0 pwl(0 0 {avdd_start} 0 {avdd_start + 100u} {vdd})
vdvdd dvdd 0 pwl(0 0 {dvdd_start} 0 {dvdd_start + 100u} {dvdd})

* 100 kHz clock through 1 kOhm, 5 ns edges, running from the start
vclk clk0 0 pulse(0 {dvdd} 5u 5n 5n 4.995u 10u)
rclk clk0 clk 1k

* pd low through the ramps and the first record, a full power-down at 2.15 ms, then a pulse in the
* middle of the next sequence
vpd pd0 0 pwl(0 0 2.15m 0 2.15005m {dvdd} 2.2m {dvdd} 2.20005m 0 2.45m 0 2.45005m {dvdd} 2.47m {dvdd} 2.47005m 0)
rpd pd0 pd 1k

csense in 0 1p
isense 0 in dc 1n
cload out 0 5p
cdc dcout 0 1p
cready ready 0 50f

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
save v(out) v(ready) v(xdut.xanalog.vref) v(xdut.xanalog.xchannel.vint)
tran 0.5u 3m 0 1u

let supplies_up = 300u
let pd_start = 2.15m
let pulse_end = 2.47m

* a failed measure keeps its old value, so each one starts from a value that fails
let ready_first = -1
let ready_second = -1
let out_final = -1
let last_out = -1
let vref_ready = -1
meas tran ready_first when v(ready)=0.9 rise=1 > /dev/null
meas tran ready_second when v(ready)=0.9 rise=1 from=2.16m > /dev/null
meas tran out_final avg v(out) from=2.05m to=2.13m > /dev/null

let ready_us = -1
let vref_v = -1
let settle_ms = 99
let restart_us = -1
if ready_first > 0
  let ready_us = (ready_first - supplies_up) * 1e6
  meas tran vref_ready find v(xdut.xanalog.vref) at=ready_first > /dev/null
  let vref_v = vref_ready
end
if out_final > 0
  let error = abs(v(out) - out_final) - 0.02
  meas tran last_out when error=0 cross=last from=supplies_up to=2.13m > /dev/null
  if last_out > 0
    let settle_ms = (last_out - supplies_up) * 1000
  end
end

* a rise before the pulse ends leaves a negative figure
if ready_second > 0
  let restart_us = (ready_second - pulse_end) * 1e6
end

* vint from ready to the power-down, long enough for the servo to show a current learned wrong in
* acquisition, which peaks some milliseconds after ready
let vint_peak_mv = 1000
if ready_first > 0
  let vint = v(xdut.xanalog.xchannel.vint) - v(xdut.xanalog.vref)
  let vint_high = 1
  let vint_low = -1
  meas tran vint_high max vint from=ready_first to=pd_start > /dev/null
  meas tran vint_low min vint from=ready_first to=pd_start > /dev/null
  if (vint_high gt 0.4) or (vint_low lt -0.4)
    echo "vint left its swing after ready: $&vint_low V to $&vint_high V about vref"
  else
    let vint_peak_mv = 1000 * ((vint_high gt -vint_low) * vint_high + (vint_high le -vint_low) * -vint_low)
  end
end

print ready_us vref_v settle_ms restart_us vint_peak_mv
.endc
.end
