supply power, active and in power-down

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice

xdut in out dcout pd clk ready avdd 0 dvdd 0 flutia
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* power-down to 100 us, then the wake-up sequence
vclk clk0 0 pulse(0 {dvdd} 5u 5n 5n 4.995u 10u)
rclk clk0 clk 1k
vpd pd0 0 pwl(0 {dvdd} 100u {dvdd} 100.005u 0)
rpd pd0 pd 1k

csense in 0 1p
isense 0 in dc 1n
cload out 0 5p
cdc dcout 0 1p
cready ready 0 50f

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
save vavdd#branch vdvdd#branch v(avdd) v(dvdd)
tran 0.5u 700u 0 1u
let supply = -(i(vavdd) * v(avdd) + i(vdvdd) * v(dvdd))
let current = -(i(vavdd) + i(vdvdd))
meas tran pd_current avg current from=50u to=100u > /dev/null
meas tran active_power avg supply from=620u to=700u > /dev/null
let pd_ua = pd_current * 1e6
let active_mw = active_power * 1e3
print pd_ua active_mw
.endc
.end
