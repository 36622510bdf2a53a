.include integrator.spice
.include differentiator.spice

.subckt channel in out dcout rst fast fastb acq acqb vref vped vbn vbp avdd avss

* each loop's amplifier input is a port of its cell, tied here to the node it senses
xint in in vint rst fast fastb vref vbn vbp avdd avss integrator
xdiff vint dn dn out vref vbn vbp avdd avss differentiator

* dc servo, fast while acq is high
xservo vint dcout sum sum x1 x1 x2 x2 x3 x3 x4 x4 vref acq acqb vbn vbp avdd avss servo
xgdc in x x dcout vref vped vbn vbp avdd avss gdc
.ends
