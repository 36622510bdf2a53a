G_DC transconductance of the drawn core, x held at vref by the product's op_att

.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota_att.spice

* bias with the vref filter bypassed, so that vref comes straight from its ladder
xbias avdd 0 pd settle vbn vbp vref vped bias
vavdd avdd 0 {vdd}
vpd pd0 0 0
rpd pd0 pd 1k
vsettle settle0 0 {vdd}
rsettle settle0 settle 1k

* op_att and the core as in the channel; the midpoint capacitor does not matter at dc
xopatt vref x s vbn vbp avdd 0 ota_att
xcore in x s mid vh 0 gdc_core

* in sits on vref as at the integrator's input, through the ammeter
vin in vref 0

* h(s) output
vvh vhsrc 0 0.6
rvh vhsrc vh 1k
cvh vh 0 1p

.control
* each op starts a new plot, so the readings travel as variables
op
let vh_high = v(vref) - 0.05
let vh_low = v(vref) - 0.25
set vh_high = "$&vh_high"
set vh_low = "$&vh_low"

* i(vin) is the current that the core's in port sources
alter vvh dc = $vh_high
op
let reading = i(vin)
set i_high = "$&reading"
let reading = v(x) - v(vref)
set x_high = "$&reading"

alter vvh dc = $vh_low
op
let reading = i(vin)
set i_low = "$&reading"
let reading = v(x) - v(vref)
set x_low = "$&reading"
let reading = v(s)
set s_low = "$&reading"

let gdc_ns = ($i_low - $i_high) / ($vh_high - $vh_low) * 1e9
let spil_na = $i_low * 1e9
let x_offset_mv = $x_low * 1e3
let x_shift_uv = ($x_low - $x_high) * 1e6
let s_v = $s_low
echo "gdc_ns = $&gdc_ns"
echo "spil_na = $&spil_na"
echo "x_offset_mv = $&x_offset_mv"
echo "x_shift_uv = $&x_shift_uv"
echo "s_v = $&s_v"
.endc
.end
