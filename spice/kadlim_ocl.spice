* kadlim_ocl
.subckt kadlim_ocl vdd vss senp senn foldp foldn vcm vbo vbn vbnc

* OTA INPUT DOUBLET
* Two pairs, each with a 1:8 finger ratio, offset by about +/-75 mV and summed. Near
* balance the transconductance is that of a pair away from its own centre, while the full
* 2 x 23 nA still slews the integrator after power-up. L=4 for matching, which costs the
* last stage about 4% of the chain's upper edge at ss_hot.
Xa1 mirror senp commona vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xa2 ctrl senn commona vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=8 ad=0.97 as=0.97 pd=11.36 ps=11.36
Xb1 mirror senp commonb vss sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=8 ad=0.97 as=0.97 pd=11.36 ps=11.36
Xb2 ctrl senn commonb vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* one tail a pair from the vbo line, about 23 nA at tt; large, because their mismatch becomes OTA offset
Xta commona vbo vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=20 ad=0.73 as=0.73 pd=5.62 ps=5.62
Xtb commonb vbo vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=20 ad=0.73 as=0.73 pd=5.62 ps=5.62

* OTA MIRROR
* The mirror ratio error sets the duty cycle at tone-on, where both pairs switch fully.
* W=0.42 L=20 matches to about 2.5% sigma at 20 nA.
Xm3 mirror mgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xm4 ctrl mgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The mirror side is closed through a follower rather than a plain diode. A pfet_01v8 diode
* takes about 1.05 V at ss_cold and left the input devices under it in triode, so the follower
* lifts the mirror node one gate-source voltage above the gates. It also drives the mirror
* gates, which keeps their capacitance off the slow mirror node.
Xf vdd mirror mgate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfs mgate vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The follower loop rings without it. 3 x 3 um holds its phase margin above 60 deg at every corner.
Xcm mirror vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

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
