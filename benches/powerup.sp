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

* pd low through the ramps, a full power-down at 1.35 ms, then a pulse in the middle of the next sequence
vpd pd0 0 pwl(0 0 1.35m 0 1.35005m {dvdd} 1.4m {dvdd} 1.40005m 0 1.65m 0 1.65005m {dvdd} 1.67m {dvdd} 1.67005m 0)
rpd pd0 pd 1k

csense in 0 1p
isense 0 in dc 1n
cload out 0 5p
cdc dcout 0 1p
cready ready 0 50f

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
save v(out) v(ready) v(xdut.xanalog.vref)
tran 0.5u 2.3m 0 1u

let supplies_up = 300u
let pulse_end = 1.67m

* a failed measure keeps its old value, so each one starts from a value that fails
let ready_first = -1
let ready_second = -1
let out_final = -1
let last_out = -1
let vref_ready = -1
meas tran ready_first when v(ready)=0.9 rise=1 > /dev/null
meas tran ready_second when v(ready)=0.9 rise=1 from=1.36m > /dev/null
meas tran out_final avg v(out) from=1.25m to=1.33m > /dev/null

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
  meas tran last_out when error=0 cross=last from=supplies_up to=1.33m > /dev/null
  if last_out > 0
    let settle_ms = (last_out - supplies_up) * 1000
  end
end

* a rise before the pulse ends leaves a negative figure
if ready_second > 0
  let restart_us = (ready_second - pulse_end) * 1e6
end

print ready_us vref_v settle_ms restart_us
.endc
.end
