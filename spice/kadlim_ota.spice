* kadlim_ota
.subckt kadlim_ota vdd vss senp senn ctrl vcm vbo vbn

* LOW-PASS
* 600 kOhm against the pair's gate, 18 fF and the resistor body a side put the OTA's input pole
* at 4.4 MHz at ss_hot, so the pair's gate stays mostly off stage 7 at the IF. 1 MOhm added lag
* above the loop crossover, and 300 kOhm loaded stage 7 more than the phase gave back.
Xrp senp lowp vss sky130_fd_pr__res_high_po w=0.35 l=600
Xrn senn lown vss sky130_fd_pr__res_high_po w=0.35 l=600
Xcp lowp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcn lown vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* INPUT PAIR
* Two W=0.42 L=20 in series a side, 16.8 um2, near strong inversion (V_eff = I_tail/Gm of 180 to
* 270 mV). A 25 um2 pair matched better, but its channel delay lifted the passband near 250 kHz.
* lvt leaves the tail 0.2 V at ss_cold.
X1a drain1 lowp in1b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
X1b in1b lowp common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
X2a drain2 lown in2b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
X2b in2b lown common vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODES
* Gates on vcm hold both input drains near vcm - 0.4 V, so the mirror node standing up to 0.5 V
* above ctrl at the fast corners does not give the pair a systematic offset.
X5 mirror vcm drain1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 ctrl vcm drain2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* about 100 nA, the integrator's slew current; one tail, so its error does not reach the input.
* 80 nA left the slowest of 24 start-up samples at 197 us against 200.
Xt common vbo vss vss sky130_fd_pr__nfet_01v8 w=9.55 l=20 ad=2.77 as=2.77 pd=19.68 ps=19.68

* MIRROR
* Three W=2 L=20 in series a side, 120 um2, so the mirror adds little to the pair's mismatch.
* W=2 keeps the output stack out of triode with ctrl 0.15 V above vcm at ss_hot.
X3a mirror mgate m3b vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3b m3b mgate m3c vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
X3c m3c mgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4a ctrl mgate m4b vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4b m4b mgate m4c vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
X4c m4c mgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR FOLLOWER
* The mirror side closes through a follower, because the stack's source-gate voltage of up to
* 1.3 V at ss_cold would leave the input devices under a plain diode in triode. It also drives
* the stack's gate, which keeps it off the mirror node.
Xf vdd mirror mgate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfs mgate vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 5 pF holds the mirror node's pole near 10 kHz, far under the loop crossover, so above
* it only the direct half drives ctrl and the mirror's and the follower's lag leave the loop.
* The loop sees half the transconductance there, which lowers its crossover at the same slew.
* It is split between vdd and vss so that the supply ramp leaves the node near its operating
* point. Charging it from 0 V through the mirror put the same charge on ctrl and tripled start-up.
* 9.8 pF left a closed-loop root near 10 kHz that carried a fifth of the error after power-up,
* so the slowest start-up sample at ss_cold took 217 us.
* The top capacitor is two equal 28.23 um units, because the layout generator stops at 30 um;
* their area and perimeter give the 3.23 pF of one 40 x 40 um plate.
Xcmt1 mirror vdd sky130_fd_pr__cap_mim_m3_1 w=28.23 l=28.23
Xcmt2 mirror vdd sky130_fd_pr__cap_mim_m3_1 w=28.23 l=28.23
Xcmb mirror vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
