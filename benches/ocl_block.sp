* Kadlim offset-loop feedback pair testbench, transconductance from ctrl into the folding nodes

* BIAS
* kit devices copied from kadlim_bias: the reference diode, the PMOS master and the
* common-mode reference
vdd vdd 0 {vdd}
biref vdd vbn i = 2u*(temper+273.15)/300.15
xn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn4 vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xp5 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn8 vcm vcm rsource 0 sky130_fd_pr__nfet_01v8 w=2 l=3.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 rsource senseref 0 sky130_fd_pr__res_high_po w=0.69 l=205.59
xr2 senseref 0 0 sky130_fd_pr__res_high_po w=0.69 l=329.61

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
