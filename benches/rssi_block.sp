* Kadlim RSSI load and buffer testbench, two summed currents

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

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
