* Kadlim offset-loop OTA testbench, transconductance near balance into ctrl held at vcm

* BIAS
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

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
