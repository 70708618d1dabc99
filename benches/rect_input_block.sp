* Kadlim input rectifier testbench, summed current against a DC differential input

* BIAS
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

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
