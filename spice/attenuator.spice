.subckt attenuator xin amp xout vref vbn vbp avdd avss ratio=10

* amp is the op-amp input, tied to x_in by the servo
* x_in held at vref, the output current is the input current over ratio, sign inverted
xop vref amp s vbn vbp avdd avss ota_att

* current out of x_in
* the ratio side is one instance, because the ratio is a parameter of the cell. Its mult gives it
* the mismatch of its whole area, as separate units would give to first order.
xatt xin xin s s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=10.6 ps=10.6 m={ratio} mult={ratio}  ; lvt keeps s below avdd at 160 nA, ss
xspil xout xout s s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=10.6 ps=10.6  ; one unit, identical junctions for the reverse direction

* current into x_in
* diode-connected nfets carry it, because the pfets' drain-well junctions are forward-biased by
* vref at most and pass under 4 nA out at ss and 0 C
xattn xin xin s avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 m={ratio} mult={ratio}  ; lvt, 24 nA a unit at 0.42 V, which leaves s 0.2 V above avss at ss
xspiln xout xout s avss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6  ; one unit, same v_gs as its partners, and under 1% of the pfet's conductance at zero current, ff 70 C

cws s avss 10f  ; wire estimate
.ends
