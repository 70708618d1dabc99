* kadlim_stage
.subckt kadlim_stage vdd vss inp inn outp outn foldp foldn isum vcm vbn vbnc vbpc

* INPUT PAIR AND TAIL
* 20 um2 of gate each for offset and flicker noise, weak inversion for gm/Id near 24
Xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
Xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
* 9 uA, nine fingers of the unit sink, for gm1 near 105 uS
Xm3 tail vbnc tailc vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22
Xm4 tailc vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22

* FOLDING SOURCES AND CASCODES
* 7.8 uA each at balance, under the 9 uA tail, so one load cuts off at full limiting
Xm5 foldn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xm6 foldp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
* short and narrow, because their drains load the outputs
Xm7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm8 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DEGENERATED DIODE LOADS
* strong inversion at 3.5 uA, so gm1/gm4 carries about two thirds of the gain
Xm9 outn outn loadn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm10 outp outp loadp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.5 kOhm each, split to a common sense node that sits at virtual ground for the difference
Xr1 loadn sense vss sky130_fd_pr__res_high_po w=0.35 l=3.56
Xr2 loadp sense vss sky130_fd_pr__res_high_po w=0.35 l=3.56
* 20 kOhm, carries both load currents, so sense moves with the common mode alone
Xr3 sense vss vss sky130_fd_pr__res_high_po w=0.35 l=19

* COMMON-MODE REFERENCE
* load replica at 1/3.5 of the current, resistors scaled up by 3.5
* same width as the loads and 3.5 times longer, to avoid the narrow-width shift
Xm11 rdrain vcm rsource vss sky130_fd_pr__nfet_01v8 w=2 l=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 15.8 kOhm plus 20 kOhm for the longer device's 20 mV lower gate voltage
Xr4 rsource senseref vss sky130_fd_pr__res_high_po w=0.35 l=35
Xr5 senseref vss vss sky130_fd_pr__res_high_po w=0.35 l=139.7
Xm12 rdrain rdrain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE FEEDBACK
* twice the replica current
Xm13a ctail rdrain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm13b ctail rdrain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* body tied to source, because pfet_01v8 needs over 1 V of gate drive here
Xm14 cmdiode sense ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm15 vss senseref ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm16 cmdiode cmdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm17 vgp cmdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight fingers of the same width in each folding source, so the pair balances near the nominal load current
Xm18 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT RECTIFIER
Xrect vdd vss outp outn vcm isum vbn vbnc kadlim_rect
.ends
