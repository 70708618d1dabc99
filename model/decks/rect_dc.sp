* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* DRIVE
vdrive drive 0 dc 0
vcommon common 0 dc 0
ecm mid vcm common 0 1
ep inp mid drive 0 0.5
en inn mid drive 0 -0.5

* RECTIFIERS
* each output held at a summing-node voltage that the sweeps move
vsum isum 0 dc {vsum}
vpair isum pairnode dc 0
vpairinput isum pairinput dc 0
xrect vdd 0 inp inn vcm pairnode vbn vbnc kadlim_rect
xrectinput vdd 0 inp inn vcm pairinput vbn vbnc kadlim_rect_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

dc vdrive -0.5 0.5 5m
let ipair = i(vpair)
let ipairinput = i(vpairinput)
let vref = v(vcm)
wrdata rect_drive.dat ipair ipairinput vref

dc vcommon -0.01 0.03 2m
let ipair = i(vpair)
let ipairinput = i(vpairinput)
let vref = v(vcm)
wrdata rect_common.dat ipair ipairinput vref

dc vsum 0.6 1.4 0.05
let ipair = i(vpair)
let ipairinput = i(vpairinput)
let vref = v(vcm)
wrdata rect_sum.dat ipair ipairinput vref
.endc
.end
