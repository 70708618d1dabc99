* kadlim_rect

.subckt kadlim_rect vdd vss inp inn vref isum vbn vbnc

* INPUT PAIR AND REFERENCE
* The sources are not degenerated. The sine-averaged law of these weak-inversion
* devices reaches 90 % of the tail current only near 0.7 V peak, and source
* resistors would widen it further.
Xinp isum inp src vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 fF on the stage output, Vgs low enough for the tail cascode
Xinn isum inn src vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Xinp
Xref vdd vref src vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice Xinp, so isum carries 44 % of the tail at zero input

* TAIL SINK
Xcas src vbnc tail vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times the bias cascode, same current density
Xsink tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times the 1 uA bias sink

.ends
