* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* RSSI LOAD
* the rectifiers' summed current, as one sink
isink isum 0 dc 8u ac 1
xrssi vdd 0 isum rssi vbn vbnc kadlim_rssi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

dc isink 4u 13u 0.25u
let vsg = {vdd} - v(isum)
let vload = v(xrssi.load)
let vrssi = v(rssi)
wrdata rssi_dc.dat vsg vload vrssi

ac dec 40 1k 100meg
let gain = mag(v(xrssi.load))
wrdata rssi_ac.dat gain
.endc
.end
