* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias
xrssi vdd 0 isum rssi vbn vbnc kadlim_rssi

* DRIVE
vdrive drive 0 dc 0
ep inp vcm drive 0 0.5
en inn vcm drive 0 -0.5

* THREE STAGES
* The first sees its input at vcm, like stage 1. The second sees a stage's output, like
* stages 2 to 7, and the third loads it.
xfirst vdd 0 inp inn o1p o1n f1p f1n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xsecond vdd 0 o1p o1n o2p o2n f2p f2n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
xthird vdd 0 o2p o2n o3p o3n f3p f3n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage

* FOLDING-NODE INJECTION
* sinks the current from f1p and returns it into f1n, as the feedback pair does
iinject f1p f1n dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* fine through both stages' transitions, coarse out to full limiting
dc vdrive -0.06 0.06 2m
let vod1 = v(o1p) - v(o1n)
let voc1 = 0.5*(v(o1p) + v(o1n)) - v(vcm)
let vod2 = v(o2p) - v(o2n)
let voc2 = 0.5*(v(o2p) + v(o2n)) - v(vcm)
let vfold = 0.5*(v(f1p) + v(f1n))
let vref = v(vcm)
wrdata stage_dc.dat vod1 voc1 vod2 voc2 vfold vref

dc vdrive -0.3 0.3 40m
let vod1 = v(o1p) - v(o1n)
let voc1 = 0.5*(v(o1p) + v(o1n)) - v(vcm)
let vod2 = v(o2p) - v(o2n)
let voc2 = 0.5*(v(o2p) + v(o2n)) - v(vcm)
wrdata stage_wide.dat vod1 voc1 vod2 voc2

dc iinject -0.1u 0.1u 40n
let vod1 = v(o1p) - v(o1n)
wrdata stage_inject.dat vod1
.endc
.end
