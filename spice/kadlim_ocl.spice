* kadlim_ocl
.subckt kadlim_ocl vdd vss senp senn foldp foldn vcm vbo vbn vbnc

* OTA
* long and narrow, so the pair runs at V_eff near 90 mV on a few nA and the loop settles fast
Xm1 mirror senp common vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xm2 ctrl senn common vss sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shorter mirror, so its pole and the source pole sit well above the loop crossover
Xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xm4 ctrl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 8 nA from the low-density vbo line
Xm5 common vbo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INTEGRATOR
* 47 pF puts the loop crossover near 70 kHz at tt, well below the OTA's own poles near 1 MHz
Xc1 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=153 l=153

* FEEDBACK PAIR
* ctrl high pulls on foldp, which lowers the chain's outp
Xm6 foldp ctrl sourcep vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm7 foldn vcm sourcen vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 130 kOhm between the sources sets gm_fb near gm1/22, still 19 mV of range at the input
Xr1 sourcep sourcen vss sky130_fd_pr__res_high_po w=0.35 l=129.7
Xm8 sourcep vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm9 sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm10 sourcen vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm11 sinkn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
