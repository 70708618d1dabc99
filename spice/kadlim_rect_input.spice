* kadlim_rect_input

.subckt kadlim_rect_input vdd vss inp inn vref isum vbn vbnc

* INPUT PAIR AND REFERENCE
* the law of kadlim_rect, on the chain input
Xinp isum inp src vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinn isum inn src vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xref vdd vref src vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL SINK
* 1.3 uA, 0.87 of a stage rectifier's tail. This rectifier alone rises over the top decade,
* and with a stage's tail its 100 mV to 316 mV step came out 5 to 19% above a stage decade.
Xcas src vbnc tail vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 ad=0.75 as=0.75 pd=5.78 ps=5.78
Xsink tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.75 as=0.75 pd=5.78 ps=5.78

.ends
