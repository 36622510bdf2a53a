transimpedance at 10 kHz after the wake-up sequence

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice

xdut in out dcout pd clk ready avdd 0 dvdd 0 flutia
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

vclk clk0 0 pulse(0 {dvdd} 5u 5n 5n 4.995u 10u)
rclk clk0 clk 1k
vpd pd0 0 pwl(0 {dvdd} 20u {dvdd} 20.005u 0)
rpd pd0 pd 1k

* 1 nA leakage, then a 0.5 nA tone from 1 ms
csense in 0 1p
isense 0 in dc 1n sin(1n 0.5n 10k 1m)
cload out 0 5p
cdc dcout 0 1p
cready ready 0 50f

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
save v(out) v(ready) v(xdut.xanalog.xchannel.vint) v(xdut.xanalog.vref)
tran 0.2u 3m 0 0.5u

* 10 kHz component of out over the last ten periods
let phase = 2 * pi * 10k * (time - 1m)
let out_sin = v(out) * sin(phase)
let out_cos = v(out) * cos(phase)
meas tran sin_part integ out_sin from=2m to=3m > /dev/null
meas tran cos_part integ out_cos from=2m to=3m > /dev/null
let amplitude = 2 * sqrt(sin_part^2 + cos_part^2) / 1m

meas tran t_ready when v(ready)=0.9 rise=1 > /dev/null
let vint = v(xdut.xanalog.xchannel.vint) - v(xdut.xanalog.vref)
meas tran vint_high max vint from=t_ready to=3m > /dev/null
meas tran vint_low min vint from=t_ready to=3m > /dev/null

if (vint_high gt 0.4) or (vint_low lt -0.4)
  echo "vint left its swing after release: $&vint_low V to $&vint_high V about vref"
  let zt_mohm = 0
else
  let zt_mohm = amplitude / 0.5n / 1e6
end
print zt_mohm
.endc
.end
