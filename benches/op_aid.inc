* operating-point aids for the released channel, instance xdut of flutia_analog
* at dc the servo closes a loop of several open-loop gains, which newton cannot solve alone at ss
* and 0 c: a 100 MOhm path across ci, in series with 1e13 H so that it fades as 1/f^2 above 1 Hz, and
* starting guesses let it converge; at the solution the path carries 10 pA per mV of vint - in
raid in aid 1e8 noisy=0
laid aid xdut.xchannel.vint 1e13
.nodeset v(xdut.xbias.pgate)=1.3 v(xdut.xbias.ngate)=0.52 v(xdut.vref)=0.7
.nodeset v(in)=0.7 v(xdut.xchannel.vint)=0.7 v(xdut.xchannel.dn)=0.7 v(out)=0.7 v(dcout)=0.6
.nodeset v(xdut.xchannel.x)=0.7 v(xdut.xchannel.xgdc.s)=1.42
.nodeset v(xdut.xchannel.x1)=0.7 v(xdut.xchannel.x2)=0.7 v(xdut.xchannel.x3)=0.7
.nodeset v(xdut.xchannel.x4)=0.7 v(xdut.xchannel.sum)=0.7
.nodeset v(xdut.xchannel.xservo.xstage1.s)=0.7 v(xdut.xchannel.xservo.xstage2.s)=0.7
.nodeset v(xdut.xchannel.xservo.xstage3.s)=0.7 v(xdut.xchannel.xservo.xstage4.s)=0.7
