input-referred noise from 100 Hz to 100 kHz at zero leakage

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice
.include $ROOT/benches/op_aid.inc

xdut in out dcout pd rst fast avdd 0 dvdd 0 flutia_analog
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd0 0 0
rpd pd0 pd 1k
vrst rst0 0 0
rrst rst0 rst 1k
vfast fast0 0 0
rfast fast0 fast 1k

csense in 0 1p
isense 0 in dc 0 ac 1
cload out 0 5p
cdc dcout 0 1p

.control
op
noise v(out) isense dec 40 100 100k
setplot noise2
let in_rms_pa = inoise_total * 1e12
print in_rms_pa

* datasheet plot data
wrdata noise_in.dat noise1.inoise_spectrum
.endc
.end
