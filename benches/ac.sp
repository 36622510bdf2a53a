transimpedance bandwidth with the 1 pF source and 1 nA leakage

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
isense 0 in dc 1n ac 1
cload out 0 5p
cdc dcout 0 1p

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
op
ac dec 40 1k 20meg
meas ac zt_mid find vdb(out) at=10k > /dev/null
let edge = zt_mid - 3
meas ac bw when vdb(out)=edge fall=1 from=10k > /dev/null
let bw_khz = bw / 1000
print bw_khz

* datasheet plot data
wrdata ac_zt.dat mag(v(out))
.endc
.end
