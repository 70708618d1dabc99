* kadlim_slice
.subckt kadlim_slice vlogic vss outp outn dinp dinn vbn

* P SIDE COMPARATOR
* Small devices keep the decision node near 4 fF, so that 1 uA slews it at about 250 mV/ns.
* The mirror dominates the offset. L=1 puts it in strong inversion, which cuts its share
* by about a quarter, and a larger mirror would delay the decision node's falling edge.
Xp1 mirrorp outn tailp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 decisionp outp tailp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 mirrorp mirrorp vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xp4 decisionp mirrorp vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* one finger at the reference density, 1 uA at tt
Xp5 tailp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P SIDE DRIVER
* The decision node swings from about 0.2 V to vlogic, so the driver's threshold is set near
* the middle of that swing, above inv_1's. Nothing here is biased from vbn, because a node
* that follows the decision would couple into every stage's tail through it.
Xp6 dinp decisionp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp7 dinp decisionp vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N SIDE COMPARATOR
* the p side with its inputs swapped
Xn1 mirrorn outp tailn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 decisionn outn tailn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 mirrorn mirrorn vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xn4 decisionn mirrorn vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xn5 tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N SIDE DRIVER
Xn6 dinn decisionn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn7 dinn decisionn vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
