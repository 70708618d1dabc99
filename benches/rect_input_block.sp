* Kadlim input rectifier testbench, summed current against a DC differential input

* BIAS
* the vbn, vbnc and vcm branches of kadlim_bias, copied device for device
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xtie iref vbn 0 sky130_fd_pr__res_high_po w=1 l=1
xn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn4 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp5 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 vcm vcm rsource 0 sky130_fd_pr__nfet_01v8 w=2 l=3.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 rsource senseref 0 sky130_fd_pr__res_high_po w=0.69 l=205.59
xr2 senseref 0 0 sky130_fd_pr__res_high_po w=0.69 l=329.61

* INPUT
* the chain input sits at vcm, so the differential input is split about it
vdiff diff 0 0
ep inp vcm diff 0 0.5
en inn vcm diff 0 -0.5

* RECTIFIER
* the RSSI diode holds isum about 0.7 V under vdd
vsum vdd isum 0.7
xdut vdd 0 inp inn vcm isum vbn vbnc kadlim_rect_input

.control
set num_threads=1
dc vdiff 0 0.1 0.1
let rest = 1e9*i(vsum)[0]
let driven = 1e9*i(vsum)[1]
let rise = driven - rest
echo "rest_na = $&rest"
echo "driven_na = $&driven"
echo "rise_na = $&rise"
.endc
.end
