* kadlim_ocl
.subckt kadlim_ocl vdd vss ctrl foldp foldn vcm vbn

* INTEGRATOR
* 72 pF against the OTA's 100 nA tail, about 1.2 V/ms at ss_cold, with the loop crossing over near 50 kHz.
* The kit's MIM cell is drawn at most 30 um a side, so the capacitor is 42 equal units of 29.12 um.
* 84 pF left the slowest start-up sample at ss_cold at 209 us once the OTA and the integrator were drawn.
Xc1 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc2 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc3 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc4 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc5 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc6 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc7 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc8 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc9 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc10 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc11 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc12 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc13 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc14 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc15 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc16 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc17 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc18 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc19 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc20 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc21 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc22 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc23 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc24 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc25 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc26 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc27 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc28 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc29 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc30 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc31 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc32 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc33 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc34 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc35 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc36 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc37 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc38 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc39 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc40 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc41 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12
Xc42 ctrl vcm sky130_fd_pr__cap_mim_m3_1 w=29.12 l=29.12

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
