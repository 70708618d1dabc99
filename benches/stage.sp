* Kadlim gain stage testbench, one stage loaded by the next
.include ../spice/kadlim_bias.spice
.include ../spice/kadlim_rssi.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias
xrssi vdd 0 isum rssi vbn vbnc kadlim_rssi

* SOURCE
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

* STAGE AND ITS LOAD
* the load is a second stage, as in the chain, so the outputs carry its input and rectifier
xdut vdd 0 inp inn outp outn dutfp dutfn isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xnext vdd 0 outp outn nextp nextn nextfp nextfn isum vcm vbn vbnc vbpc senseref vbp kadlim_stage

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 40 10k 1g
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_low find gain at=100k
let edge = gain_low/sqrt(2)
meas ac pole find frequency when gain=edge fall=1
let gain_db = 20*log10(gain_low)
let pole_mhz = pole/1e6
echo "gain_db = $&gain_db"
echo "pole_mhz = $&pole_mhz"
.endc
.end
