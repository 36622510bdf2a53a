.subckt por avdd avss dvdd dvss por por_n

* reference current, beta multiplier in weak inversion
xrr1 avdd avss rr1 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ; sixteen longest pfets in series keep the current at nA, gates on avss so it runs below the detector thresholds
xrr2 rr1 avss rr2 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr3 rr2 avss rr3 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr4 rr3 avss rr4 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr5 rr4 avss rr5 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr6 rr5 avss rr6 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr7 rr6 avss rr7 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr8 rr7 avss rr8 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr9 rr8 avss rr9 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr10 rr9 avss rr10 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr11 rr10 avss rr11 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr12 rr11 avss rr12 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr13 rr12 avss rr13 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr14 rr13 avss rr14 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr15 rr14 avss rr15 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrr16 rr15 avss rsrc avdd sky130_fd_pr__pfet_01v8 w=0.42 l=10
xrp1 pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 mult=2 ; lvt leaves headroom at low avdd, l=4 for matching
xrp2 ng pg rsrc avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=3 mult=3 ; ratio 3 to 2 puts n UT ln 1.5 across the chain
xrn1 pg ng avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 ; weak inversion at nA
xrn2 ng ng avss avss sky130_fd_pr__nfet_01v8 w=1 l=4 ; equal to xrn1
xrkick avdd ng sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, a ramp lifts ng and starts the loop, whose gain at zero current is only 1.5

* avdd detector
xam am pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ; a quarter of the reference, the stack current
xad an an am am sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ; hvt and w/l 0.1 lift the threshold, well on its source
xan an an avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ; second threshold of the stack
xas adet an avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4 ; four times xan
xau adet pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 m=2 mult=2 ; twice xam, so avdd stays good while the stack carries half its current
xah ah pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ; once more xam until avdd is good, so rising needs three quarters
xahs adet aok ah avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ; small switch, standard vt for low leakage
xacap avdd adet sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF, adet follows a ramp, so it starts not good
xaip aok adet avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ; l=1 limits the crowbar current while adet moves slowly
xain aok adet avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* dvdd detector
* its currents are mirrored from the avdd reference. Without avdd it has no bias, which is harmless
* because por_n also needs avdd good.
xdr dg ng avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ; half the reference
xdg dg dg dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 m=2 mult=2 ; twice xdm, so the stack gets a quarter as on avdd
xdm dm dg dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ; sizes from here on as on avdd
xdd dn dn dm dm sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
xdn dn dn dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=4
xds ddet dn dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=4 mult=4
xdu ddet dg dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 m=2 mult=2
xdh dh dg dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4
xdhs ddet dok dh dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xdcap dvdd ddet sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF
xdip dok ddet dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xdin dok ddet dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=1

* both good, on dvdd
* aok is an avdd level, so it drives no pfet on dvdd; a current from the reference takes that
* pfet's place and holds bothb high while aok keeps the stack open
xnandp1 bothb dg dvdd dvdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ; as xdm, nA
xnandp2 bothb dok dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ; l=1 as the inverters before it
xnandn1 bothb aok nandm dvss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xnandn2 nandm dok dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xoutp por_n bothb dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ; minimum, drives the sequencer and xrsn
xoutn por_n bothb dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* reset on avdd
* por_n drives only an nfet against a current from the reference, so the reset holds with dvdd
* absent or in either split; while avdd is not good, aok holds it directly
xrsu rset pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ; as xam, nA
xrsa rset aok avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ; standard vt for low leakage
xrsn rset por_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ; outruns the nA pull-up at dvdd 1.62 V
xrsip rsetb rset avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ; l=1 limits the crowbar current while rset rises slowly
xrsin rsetb rset avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xporp por rsetb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ; drives the bias power-down gate, l=0.5 for low leakage at ff and 70 C
xporn por rsetb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

.ends
