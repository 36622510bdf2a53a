.subckt level_up a y hold avdd avss dvdd dvss

* input complement on dvdd
xinp ab a dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ; l=0.5 cuts the leakage at ff and 70 C, and the edges need no speed
xinn ab a dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* latch on avdd
xpl1 lb l avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ; weak, so the pull-downs win with dvdd at 1.62 V and avdd at 1.98 V
xpl2 l lb avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
xnl1 lb a avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ; about 15 times a latch pfet
xnl2 l ab avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5

* output on avdd, held low while hold is high
* with dvdd absent neither pull-down acts and lb can float at mid-supply, so hold opens the output's
* pull-up to keep it from drawing current
xyp1 ym hold avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ; two in series, each twice the single pfet that drives 80 fF of switch gates and wire in a few ns
xyp2 y lb ym avdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xyn1 y lb avss avss sky130_fd_pr__nfet_01v8 w=0.65 l=0.5
xyn2 y hold avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ; logic only

.ends
