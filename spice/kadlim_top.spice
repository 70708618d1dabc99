* kadlim_top
.subckt kadlim_top vdd vss vlogic inp inn outp outn dinp dinn rssi vcm iref

* BIAS
Xbias vdd vss iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* INPUT RECTIFIER
Xrect0 vdd vss inp inn vcm isum vbn vbnc kadlim_rect_input

* GAIN STAGES
Xs1 vdd vss inp inn o1p o1n f1p f1n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
Xs2 vdd vss o1p o1n o2p o2n f2p f2n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
Xs3 vdd vss o2p o2n o3p o3n f3p f3n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
Xs4 vdd vss o3p o3n o4p o4n f4p f4n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
Xs5 vdd vss o4p o4n o5p o5n f5p f5n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
Xs6 vdd vss o5p o5n o6p o6n f6p f6n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage
Xs7 vdd vss o6p o6n outp outn f7p f7n isum vcm vbn vbnc vbpc senseref vbp kadlim_stage

* OFFSET LOOP
* The OTA is placed beside stage 7 and the integrator with the feedback pair beside stage 1, so
* only ctrl, an 84 pF node, and the bias lines cross the row.
Xota vdd vss outp outn ctrl vcm vbo vbn kadlim_ota
Xocl vdd vss ctrl f1p f1n vcm vbn kadlim_ocl

* DEMODULATOR INTERFACE
Xslice vlogic vss outp outn dinp dinn vbn kadlim_slice

* RSSI
Xrssi vdd vss isum rssi vbn vbnc kadlim_rssi

* WIRE LOADS
* Estimates for the routes between cells. The drawn stage carries its own wiring, so each
* stage output keeps 5 fF for about 25 um of metal 2 to the next cell. The summing line and
* ctrl cross the whole row, ctrl as about 400 um of metal 3 between grounded shields.
Cw1p o1p vss 5f
Cw1n o1n vss 5f
Cw2p o2p vss 5f
Cw2n o2n vss 5f
Cw3p o3p vss 5f
Cw3n o3n vss 5f
Cw4p o4p vss 5f
Cw4n o4n vss 5f
Cw5p o5p vss 5f
Cw5n o5n vss 5f
Cw6p o6p vss 5f
Cw6n o6n vss 5f
Cw7p outp vss 5f
Cw7n outn vss 5f
Cwsum isum vss 150f
Cwf1p f1p vss 5f
Cwf1n f1n vss 5f
Cwctrl ctrl vss 80f
.ends
