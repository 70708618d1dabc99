* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias
xrssi vdd 0 isum rssi vbn vbnc kadlim_rssi

* DRIVE
vsp inp vcm dc 0 ac 0.5
vsn inn vcm dc 0 ac 0.5 180

* STAGE AND ITS LOAD
* the next stage and the route estimate of kadlim_top load the outputs, as in the chain
xfirst vdd 0 inp inn o1p o1n f1p f1n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xsecond vdd 0 o1p o1n o2p o2n f2p f2n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
cw1p o1p 0 5f
cw1n o1n 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 40 10k 1g
let gain = mag(v(o1p) - v(o1n))
wrdata stage_ac.dat gain
.endc
.end
