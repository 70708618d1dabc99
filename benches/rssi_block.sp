* Kadlim RSSI load and buffer testbench, two summed currents

* SUPPLY AND BIAS
* vbn and vbnc come from a copy of the bias's reference diode, PMOS master and cascode gate branch
vdd vdd 0 {vdd}
biref vdd vbn i = 2u*(temper+273.15)/300.15
xn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn4 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SUMMED CURRENT
* the rectifiers draw their current out of isum
iisum isum 0 dc 6u
xdut vdd 0 isum rssi vbn vbnc kadlim_rssi

.control
set num_threads=1
save v(rssi) v(isum)
dc iisum 6u 12u 6u
let low = v(rssi)[0]
let high = v(rssi)[1]
let step = (high - low)*1e3
echo "rssi_6u_v = $&low"
echo "rssi_12u_v = $&high"
echo "step_mv = $&step"
.endc
.end
