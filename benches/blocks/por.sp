power-on reset block bench: thresholds of each supply, rising and falling, and its current

xpor avdd 0 dvdd 0 por por_n por
va avdd 0 pwl(0 0 2m {vdd} 2.5m {vdd} 4.5m 0.8 6.5m {vdd})
vd dvdd 0 pwl(0 0 10u {vdd} 7m {vdd} 9m 0.8 11m {vdd})
* loads: the bias power-down gate and the sequencer bridge
cl1 por 0 10f
cl2 por_n 0 10f

.control
tran 2u 11.2m 0 5u
meas tran t1 when v(por_n)=0.9 rise=1
meas tran t2 when v(por_n)=0.9 fall=1
meas tran t3 when v(por_n)=0.9 rise=2
meas tran t4 when v(por_n)=0.9 fall=2
meas tran t5 when v(por_n)=0.9 rise=3
meas tran a_rise find v(avdd) at=t1
meas tran a_fall find v(avdd) at=t2
meas tran a_rise2 find v(avdd) at=t3
meas tran d_fall find v(dvdd) at=t4
meas tran d_rise find v(dvdd) at=t5
meas tran ia avg i(va) from=6.6m to=6.9m
meas tran id avg i(vd) from=6.6m to=6.9m
let i_na = -(ia+id)*1e9
print a_rise a_fall a_rise2 d_fall d_rise i_na
.endc
.end
