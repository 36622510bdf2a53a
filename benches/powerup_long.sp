power-up with both supplies ramped together, or a short power-down, recorded to 10 ms after ready

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice

* path 0 ramps avdd and dvdd together over 50 us with pd low, path 1 starts powered with pd high for 20 us
.param path = 0
.param leak = 1n
.param ramp = {50u * (1 - path) + 1n * path}
.param pd_end = {20u * path + 1n}

xdut in out dcout pd clk ready avdd 0 dvdd 0 flutia
vavdd avdd 0 pwl(0 {vdd * path} {ramp} {vdd})
vdvdd dvdd 0 pwl(0 {dvdd * path} {ramp} {dvdd})

* 100 kHz clock and pd through 1 kOhm, 5 ns edges, the clock running from the start
vclk clk0 0 pulse(0 {dvdd} 5u 5n 5n 4.995u 10u)
rclk clk0 clk 1k
vpd pd0 0 pwl(0 {dvdd * path} {pd_end} {dvdd * path} {pd_end + 5n} 0)
rpd pd0 pd 1k

csense in 0 1p
isense 0 in dc {leak}
cload out 0 5p
cdc dcout 0 1p
cready ready 0 50f

.option klu
.control
save v(ready) v(dcout) v(xdut.xanalog.vref) v(xdut.xanalog.xchannel.vint) v(xdut.xanalog.xchannel.xservo.c2b)
tran 0.5u 10.7m 0 1u

let t_ready = -1
meas tran t_ready when v(ready)=0.9 rise=1 > /dev/null
if t_ready lt 0
  echo "ready never rose"
  let vint_peak_mv = 1000
  print vint_peak_mv
else
  * vint about vref after ready
  let vint = v(xdut.xanalog.xchannel.vint) - v(xdut.xanalog.vref)
  meas tran vint_high max vint from=t_ready to=10.7m > /dev/null
  meas tran vint_low min vint from=t_ready to=10.7m > /dev/null
  let vint_peak_mv = 1000 * ((vint_high gt -vint_low) * vint_high + (vint_high le -vint_low) * -vint_low)
  foreach delay 1 2 3 5 10
    let at_time = t_ready + $delay * 1e-3
    let vint_at = 1
    meas tran vint_at find vint at=at_time > /dev/null
    let vint_{$delay}ms_mv = vint_at * 1000
  end

  * the fast path's current in C2 just before release flows through Rs, and vh loses that drop at release
  let before = t_ready - 2u
  let after = t_ready + 2u
  meas tran vh_before find v(dcout) at=before > /dev/null
  meas tran vh_after find v(dcout) at=after > /dev/null
  meas tran c2b_before find v(xdut.xanalog.xchannel.xservo.c2b) at=before > /dev/null
  let rs_drop_mv = (c2b_before - vh_before) * 1000
  let vh_step_mv = (vh_after - vh_before) * 1000

  let ready_us = t_ready * 1e6
  print ready_us vint_peak_mv vint_1ms_mv vint_2ms_mv vint_3ms_mv vint_5ms_mv vint_10ms_mv rs_drop_mv vh_step_mv
end
.endc
.end
