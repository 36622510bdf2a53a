.subckt attenuator_low xin amp xout vref vbn vbp avdd avss ratio=10

* amp is the op-amp input, tied to x_in by the servo
* same stage as attenuator without its nfet units, for the later stages that carry 16 nA at most
* the units are standard-vt, because the zero-current conductance of an lvt unit turns the offset
* between two op-amps into an error current that reaches op_h's summing node undivided
xop vref amp s vbn vbp avdd avss ota_att
* the ratio side is one instance, because the ratio is a parameter of the cell. Its mult gives it
* the mismatch of its whole area, as separate units would give to first order.
xatt xin xin s s sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.6 ps=10.6 m={ratio} mult={ratio}  ; 11 pS at zero current, ff 70 C
xspil xout xout s s sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=10.6 ps=10.6

cws s avss 10f  ; wire estimate
.ends
