input-referred current for a 10 mV, 100 kHz tone on avdd and a 100 mV, 100 kHz tone on dvdd

.include $ROOT/spice/servo.spice
.include $ROOT/spice/gdc.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/flutia.spice
.include $ROOT/benches/op_aid.inc

xdut in out dcout pd rst fast avdd 0 dvdd 0 flutia_analog
vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 dc {dvdd} ac 0
vpd pd0 0 0
rpd pd0 pd 1k
vrst rst0 0 0
rrst rst0 rst 1k
vfast fast0 0 0
rfast fast0 fast 1k

csense in 0 1p
isense 0 in dc 1n ac 0
cload out 0 5p
cdc dcout 0 1p

* klu takes about a third off each run; only .noise must keep the default solver
.option klu
.control
op

* each supply to output
alter vavdd acmag = 1
ac lin 1 100k 100k
let supply_gain = mag(v(out))
alter vavdd acmag = 0
alter vdvdd acmag = 1
ac lin 1 100k 100k
let supply_gain = mag(v(out))

* input current to output
alter vdvdd acmag = 0
alter isense acmag = 1
ac lin 1 100k 100k
let zt = mag(v(out))

let iin_pk_pa = 0.01 * ac1.supply_gain / zt * 1e12
let dvdd_pk_pa = 0.1 * ac2.supply_gain / zt * 1e12
print iin_pk_pa dvdd_pk_pa
.endc
.end
