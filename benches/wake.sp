output settling after power-down is released, 1 nA leakage

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice

xdut in out dcout pd clk ready avdd 0 dvdd 0 flutia
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 100 kHz clock and power-down through 1 kOhm, 5 ns edges
vclk clk0 0 pulse(0 {dvdd} 5u 5n 5n 4.995u 10u)
rclk clk0 clk 1k
vpd pd0 0 pwl(0 {dvdd} 20u {dvdd} 20.005u 0)
rpd pd0 pd 1k

csense in 0 1p
* leakage into in, 1 nA unless a row gives the other sign
.param leak=1n
isense 0 in dc {leak}
cload out 0 5p
cdc dcout 0 1p
cready ready 0 50f

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
save v(out) v(ready) v(xdut.xanalog.xchannel.vint) v(xdut.xanalog.vref)
tran 0.5u 6m 0 1u
let release = 20u
meas tran out_final avg v(out) from=5.9m to=6m > /dev/null
let error = abs(v(out) - out_final) - 0.02
meas tran last_out when error=0 cross=last > /dev/null

* vint must stay inside its swing once the channel is released; its largest excursion from vref
* after ready is the release step and the servo's correction of the current learned in acquisition
let t_ready = -1
meas tran t_ready when v(ready)=0.9 rise=1 > /dev/null
if t_ready lt 0
  echo "ready never rose"
end
let vint = v(xdut.xanalog.xchannel.vint) - v(xdut.xanalog.vref)
meas tran vint_high max vint from=t_ready to=6m > /dev/null
meas tran vint_low min vint from=t_ready to=6m > /dev/null
let vint_peak_mv = 1000 * ((vint_high gt -vint_low) * vint_high + (vint_high le -vint_low) * -vint_low)

if (t_ready lt 0) or (vint_high gt 0.4) or (vint_low lt -0.4)
  echo "vint left its swing after release: $&vint_low V to $&vint_high V about vref"
  let settle_ms = 6
  let vint_peak_mv = 1000
else
  let settle_ms = (last_out - release) * 1000
end
print settle_ms vint_peak_mv

* datasheet plot data
wrdata wake_out.dat v(out) v(ready)
.endc
.end
