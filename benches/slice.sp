* Kadlim slice trip point testbench

* BIAS
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* INPUT
* stage 7 sits at vcm, so the differential input is split about it
vdiff diff 0 0
ep outp vcm diff 0 0.5
en outn vcm diff 0 -0.5

* SLICE AND INVERTER PAIR
vlogic vlogic 0 {vlogic}
xslice vlogic 0 outp outn dinp dinn vbn kadlim_slice
vload vload 0 {vlogic}
xinvp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xinvn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let common = v(vcm)
let current = -i(vlogic)*1e6
echo "input_cm_v = $&common"
echo "logic_ua = $&current"
dc vdiff -50m 50m 0.2m
let supply = v(vlogic)
let slicep = v(dinp)
let slicen = v(dinn)
wrdata slice.dat slicep slicen supply
.endc
.end
