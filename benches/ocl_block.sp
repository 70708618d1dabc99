* Kadlim offset-loop feedback pair testbench, transconductance from ctrl into the folding nodes

* BIAS
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* FOLDING NODES
* held where stage 1's folding nodes sit, 0.23 V under vdd at tt
vfoldp foldp 0 {vdd - 0.23}
vfoldn foldn 0 {vdd - 0.23}

* FEEDBACK PAIR
vctrl ctrl vcm dc 0
xdut vdd 0 ctrl foldp foldn vcm vbn kadlim_ocl

.control
set num_threads=1
dc vctrl -2m 2m 1m
* current drawn from each folding node, so ctrl high draws more from foldp
let drawn = i(vfoldn) - i(vfoldp)
let gm_fb = (drawn[3] - drawn[1])/2m*1e6
echo "gm_fb_us = $&gm_fb"
.endc
.end
