* Kadlim bias testbench, one tail-sink unit on vbn and vbnc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd irefin i = 2u*(temper+273.15)/300.15
viref irefin iref 0
xdut vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* TEST SINK
* one 2 um finger of a stage's tail sink under its cascode, drain held near the tail node
vtail tail 0 0.5
xcas tail vbnc mid 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vcm) v(senseref) i(vtail) i(viref)
op
let unit = -i(vtail)*1e6
let error = (-i(vtail)/(0.5*i(viref)) - 1)*100
let vcm_v = v(vcm)
let senseref_v = v(senseref)
echo "unit_ua = $&unit"
echo "sink_error_pct = $&error"
echo "vcm_v = $&vcm_v"
echo "senseref_v = $&senseref_v"
.endc
.end
