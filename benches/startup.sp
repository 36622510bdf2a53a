bias start-up after a supply ramp and after power-down release

* avdd ramps over 10 to 110 us with pd low, pd pulses high from 400 to 500 us
vdd avdd 0 pwl(0 0 10u 0 110u {vdd})
vss avss 0 0
vpd pdsrc 0 pwl(0 0 400u 0 400.005u {vdd} 500u {vdd} 500.005u 0)
rpd pdsrc pd 1k
vsettle settlesrc 0 pwl(0 0 10u 0 110u {vdd} 310u {vdd} 310.005u 0 400u 0 400.005u {vdd} 700u {vdd} 700.005u 0)
rsettle settlesrc settle 1k

xbias avdd avss pd settle vbn vbp vref vped bias

* unit loads
vmid mid 0 0.9
xloadn mid vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4
xloadp mid vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=4 mult=4
cref vref 0 2p

* unit probes
xunitn unitn vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2
vunitn mid unitn 0
xunitp unitp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2
vunitp unitp mid 0

.control
set num_threads=1
tran 0.1u 800u

* a failed measure keeps its old value, so every one starts from -1
let nramp_end = -1
let pramp_end = -1
let npd_end = -1
let ppd_end = -1
meas tran nramp_end find i(vunitn) at=395u > /dev/null
meas tran pramp_end find i(vunitp) at=395u > /dev/null
meas tran npd_end find i(vunitn) at=795u > /dev/null
meas tran ppd_end find i(vunitp) at=795u > /dev/null

let nramp = -1
let pramp = -1
let npd = -1
let ppd = -1
* a core that never started leaves a final current near zero, and no figure
if nramp_end > 0.1u and pramp_end > 0.1u and npd_end > 0.1u and ppd_end > 0.1u
  let nramp_th = 0.9*nramp_end
  let pramp_th = 0.9*pramp_end
  let npd_th = 0.9*npd_end
  let ppd_th = 0.9*ppd_end
  meas tran nramp when i(vunitn)=$&nramp_th cross=last from=10u to=395u > /dev/null
  meas tran pramp when i(vunitp)=$&pramp_th cross=last from=10u to=395u > /dev/null
  meas tran npd when i(vunitn)=$&npd_th cross=last from=500u to=795u > /dev/null
  meas tran ppd when i(vunitp)=$&ppd_th cross=last from=500u to=795u > /dev/null
end

* a current already up when the ramp ends counts as zero
if nramp > 0 and pramp > 0 and npd > 0 and ppd > 0
  let tramp = (nramp gt pramp)*nramp + (nramp le pramp)*pramp - 110u
  let tramp = (tramp gt 0)*tramp*1e6 + 0
  let tpd = ((npd gt ppd)*npd + (npd le ppd)*ppd - 500u)*1e6
  let worst = (tramp gt tpd)*tramp + (tramp le tpd)*tpd
  echo "time_us = $&worst"
end
.endc
.end
