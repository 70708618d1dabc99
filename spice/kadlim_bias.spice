* kadlim_bias
.subckt kadlim_bias vdd vss iref vbn vbnc vbpc vcm vbo senseref vbp

* REFERENCE DIODE
* no cascode here or in the master branch, so the lines cannot rest all off. The mirror devices
* are written finger by finger, as drawn, because the models give an nf=2 device another
* gate voltage than two single fingers (5.5 mV at ff_cold).
Xn2a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the reference current reaches the diode through a short poly link, about 0.7 kOhm; 1.41 um is
* the nearest width the resistor generator draws, and l=1.86 keeps the 695 Ohm of w=1 l=1
Xtie iref vbn vss sky130_fd_pr__res_high_po w=1.41 l=1.86

* PMOS MASTER
* two fingers at 2 uA, the unit density of every copy, for closer matching to the vcm copy
Xn4a vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn4b vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp1b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* 4 pF, holds vcm against the input rectifier and the offset loop's integrator. Drawn as three
* equal units, because the MIM generator stops at 30 x 30 um; they hold the area and perimeter of w=45 l=45.
Xc1a vcm vss sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
Xc1b vcm vss sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
Xc1c vcm vss sky130_fd_pr__cap_mim_m3_1 w=25.9 l=25.9
* The tap between the resistors is senseref of all seven CMFBs. 2 pF puts its pole near 1 MHz, under
* the common-mode ripple at twice the IF that their pairs couple back onto the line.
* Two equal units in place of w=32 l=32, for the same generator limit.
Xc2a senseref vss sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
Xc2b senseref vss sky130_fd_pr__cap_mim_m3_1 w=22.57 l=22.57
* vbp also biases the seven CMFB tails across the row. It is held to vdd, so the gate follows
* the PMOS sources through a supply step.
Xc3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* OFFSET-LOOP TAIL GATE
Xp6 vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide diode at low density, so a narrow tail on vbo carries a few nA
Xn9a vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9b vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9c vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9d vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9e vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9f vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9g vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9h vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9i vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn9j vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
