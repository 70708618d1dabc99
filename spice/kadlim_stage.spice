* kadlim_stage
.subckt kadlim_stage vdd vss inp inn outp outn foldp foldn isum vcm vbn vbnc vbpc senseref vbp

* INPUT PAIR AND TAIL
* 20 um2 of gate each for offset and flicker noise, weak inversion for gm/Id near 24
Xm1 foldn inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
Xm2 foldp inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
Xm3 tail vbnc tailc vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=5.22 as=5.22 pd=41.22 ps=41.22
* 27 fingers at a third of the reference density over 5 kOhm, about 9 uA at tt. The gate
* voltage difference falls across the resistor, so the tail follows 1/R in part and gm1 Rs
* moves far less with the resistor corner.
Xm4 tailc vbn tailr vss sky130_fd_pr__nfet_01v8 w=54 l=2 nf=27 ad=15.66 as=15.66 pd=123.66 ps=123.66
Xrt tailr vss vss sky130_fd_pr__res_high_po w=0.69 l=9.49

* FOLDING SOURCES AND CASCODES
* 10.9 uA each against an 8.9 uA tail at tt, at least 1.18 times the tail at every corner
Xm5 foldn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
Xm6 foldp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
* Short, because their drains load the outputs, and wide, so Vdsat is about 95 mV at ss_hot.
* A full-swing output at ss_hot sits only about 140 mV under its folding node.
Xm7 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xm8 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* DEGENERATED DIODE LOADS
* moderate inversion at 6.5 uA, so gm1/gm4 stays near 1.1 at every corner. L=1.5 at the old
* W/L takes the gate area on each output from 16 um2 to 9 um2.
Xm9 outn outn loadn vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32
Xm10 outp outp loadp vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=4 ad=1.74 as=1.74 pd=14.32 ps=14.32
* 15 kOhm each, split to a common sense node that sits at virtual ground for the difference
Xr1 loadn sense vss sky130_fd_pr__res_high_po w=0.69 l=30.69
Xr2 loadp sense vss sky130_fd_pr__res_high_po w=0.69 l=30.69
* 12 kOhm, carries both load currents, so sense moves with the common mode alone
Xr3 sense vss vss sky130_fd_pr__res_high_po w=0.69 l=24.33

* COMMON-MODE FEEDBACK
* five-transistor amplifier driving the folding-source gates, whose capacitance is the dominant pole.
* senseref and the tail gate vbp come from the load replica in kadlim_bias, which all seven stages share.
* The tail runs at half the unit density (0.46 uA at tt), because every other pole of the loop moves
* with its current and the phase margin rises.
Xm13 ctail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* body tied to source, because pfet_01v8 needs over 1 V of gate drive here
Xm14 cmdiode sense ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm15 vgp senseref ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm16 cmdiode cmdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm17 vgp cmdiode vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT RECTIFIER
Xrect vdd vss outp outn vcm isum vbn vbnc kadlim_rect
.ends
