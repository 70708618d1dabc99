* Kadlim offset-loop OTA testbench, transconductance near balance into ctrl held at vcm

* BIAS
* the vbn, vcm and vbo branches of kadlim_bias, copied device for device
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xtie iref vbn 0 sky130_fd_pr__res_high_po w=1 l=1
xn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn4 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp5 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 vcm vcm rsource 0 sky130_fd_pr__nfet_01v8 w=2 l=3.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 rsource senseref 0 sky130_fd_pr__res_high_po w=0.69 l=205.59
xr2 senseref 0 0 sky130_fd_pr__res_high_po w=0.69 l=329.61
xp6 vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn9 vbo vbo 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8

* INPUT
* stage 7 sits at vcm, so the differential input is split about it
vdiff diff 0 0
ep senp vcm diff 0 0.5
en senn vcm diff 0 -0.5

* OTA
* ctrl is held at vcm, and the current through the source is the OTA's output
vctrl ctrl vcm 0
xdut vdd 0 senp senn ctrl vcm vbo vbn kadlim_ota

.control
set num_threads=1
dc vdiff -5m 5m 5m
let out = i(vctrl)
let gm = 1e6*(out[2] - out[0])/10m
echo "gm_us = $&gm"
.endc
.end
