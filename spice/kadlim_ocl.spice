* kadlim_ocl
.subckt kadlim_ocl vdd vss ctrl foldp foldn vcm vbn

* INTEGRATOR
* 84 pF against the OTA's 100 nA tail, about 1 V/ms at ss_cold, with the loop crossing over near 40 kHz
Xc1 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=205 l=205

* FEEDBACK PAIR
* ctrl high pulls on foldp, which lowers the chain's outp. lvt lifts both sources about 0.1 V, so
* a sink stays out of triode with ctrl 0.3 V under vcm at ss_cold.
Xm6 foldp ctrl sourcep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm7 foldn vcm sourcen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 150 kOhm between the sources sets gm_fb near gm1/25 for 15 mV of range at the input
Xr1 sourcep sourcen vss sky130_fd_pr__res_high_po w=0.35 l=149.7

* SINKS
* Their noise reaches stage 1's folding nodes directly. 100 kOhm of degeneration in place of a
* cascode, which ran in triode at ss_hot anyway, cuts their share of the input noise by about 80%
* in the same 0.1 V, and W=16 keeps about 1 uA from vbn.
Xm9 sourcep vbn sinkp vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr9 sinkp vss vss sky130_fd_pr__res_high_po w=0.35 l=100
Xm11 sourcen vbn sinkn vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr11 sinkn vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* STANDING-CURRENT RETURN
* A replica of one sink sets a PMOS diode, and its copies feed the pair's standing current
* back into foldp and foldn, so stage 1's CMFB does not have to absorb it.
Xm13 retgate vbn retc vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xr13 retc vss vss sky130_fd_pr__res_high_po w=0.35 l=100
Xm14 retgate retgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm15 foldp retgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm16 foldn retgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
