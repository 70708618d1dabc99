* kadlim_ocl
.subckt kadlim_ocl vdd vss senp senn foldp foldn vcm vbo vbn vbnc

* OTA INPUT DOUBLET
* Two pairs, each with a 1:8 finger ratio, offset by about +/-75 mV and summed. Near
* balance the transconductance is that of a pair away from its own centre, while the full
* 2 x 7 nA still slews the integrator after power-up.
Xa1 mirror senp commona vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xa2 ctrl senn commona vss sky130_fd_pr__nfet_01v8 w=3.36 l=2 nf=8 ad=0.97 as=0.97 pd=11.36 ps=11.36
Xb1 mirror senp commonb vss sky130_fd_pr__nfet_01v8 w=3.36 l=2 nf=8 ad=0.97 as=0.97 pd=11.36 ps=11.36
Xb2 ctrl senn commonb vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* one tail a pair from the vbo line; their mismatch becomes OTA offset, so they are large
Xta commona vbo vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=20 ad=0.49 as=0.49 pd=4.3 ps=4.3
Xtb commonb vbo vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=20 ad=0.49 as=0.49 pd=4.3 ps=4.3

* OTA MIRROR
* The mirror ratio error sets the duty cycle at tone-on, where both pairs switch fully.
* A long channel keeps it near 3.5% sigma, where W=0.42 L=2 gave 13%.
Xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xm4 ctrl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INTEGRATOR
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

* STANDING-CURRENT RETURN
* A replica of one sink sets a PMOS diode, and its copies feed the pair's standing current
* back into foldp and foldn, so stage 1's CMFB does not have to absorb it.
Xm12 retgate vbnc retc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm13 retc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm14 retgate retgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm15 foldp retgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm16 foldn retgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
