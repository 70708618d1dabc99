* kadlim_bias
.subckt kadlim_bias vdd vss iref vbn vbnc vbpc vcm vbo senseref vbp

* REFERENCE DIODE
* no cascode here or in the master branch, so the lines cannot rest all off
Xn2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* the reference current reaches the diode through a short poly link, about 0.7 kOhm
Xtie iref vbn vss sky130_fd_pr__res_high_po w=1 l=1

* PMOS MASTER
* two fingers at 2 uA, the unit density of every copy, for closer matching to the vcm copy
Xn4 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* NMOS CASCODE GATE
* long narrow diode, so vbnc sits about 0.3 V above a cascode's gate-source voltage
Xp2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58

* PMOS CASCODE GATE
* The top device runs in triode and sets the folding sources' drop, 0.16 V at ss_cold and 0.28 V
* at ss_hot. It is sized for ss_hot, where the cascodes have the least room.
Xp3 pstack vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2.75 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xp4 vbpc vbpc pstack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 vbpc vbnc nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn7 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE REFERENCE
* one stage load at 1/6.5 of its current: one finger 6.5 times longer, 15 kOhm and twice 12 kOhm scaled by 6.5
Xp5 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn8 vcm vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=3.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr1 rsource senseref vss sky130_fd_pr__res_high_po w=0.69 l=205.59
Xr2 senseref vss vss sky130_fd_pr__res_high_po w=0.69 l=329.61
* 4 pF, holds vcm against the input rectifier and the offset loop's integrator
Xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* The tap between the resistors is senseref of all seven CMFBs. 2 pF puts its pole near 1 MHz, under
* the common-mode ripple at twice the IF that their pairs couple back onto the line.
Xc2 senseref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vbp also biases the seven CMFB tails across the row. It is held to vdd, so the gate follows
* the PMOS sources through a supply step.
Xc3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OFFSET-LOOP TAIL GATE
Xp6 vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide diode at low density, so a narrow tail on vbo carries a few nA
Xn9 vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
.ends
