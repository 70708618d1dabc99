* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* SENSE INPUTS
vdrive drive 0 dc 0 ac 0
ep senp vcm drive 0 0.5
en senn vcm drive 0 -0.5

* FOLDING NODES AND INTEGRATOR
* The folding nodes sit where stage 1 holds them. The integrator is held by a source
* at its balance, so the OTA's output current and the capacitance can be read.
vfoldp foldp 0 dc {vfold}
vfoldn foldn 0 dc {vfold}
vctrl ctrl vcm dc 0 ac 1
xota vdd 0 senp senn ctrl vcm vbo vbn kadlim_ota
xocl vdd 0 ctrl foldp foldn vcm vbn kadlim_ocl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

dc vdrive -0.3 0.3 5m
let iota = i(vctrl)
wrdata ocl_ota.dat iota

dc vctrl -0.4 0.4 10m
let sink = i(vfoldn) - i(vfoldp)
wrdata ocl_feedback.dat sink

ac dec 10 100 10k
let susceptance = abs(imag(i(vctrl)))
wrdata ocl_ac.dat susceptance

* OTA transconductance into the held integrator, for its input low-pass
alter @vctrl[acmag] = 0
alter @vdrive[acmag] = 1
ac dec 20 1k 100meg
let gm = abs(i(vctrl))
wrdata ocl_gm.dat gm
.endc
.end
