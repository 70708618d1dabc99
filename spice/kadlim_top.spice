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
* Estimates for the routes between cells, set to cover the macro's flat extraction net by net
* (doc/routes.md). Each inter-stage outp carries about 7.8 fF of metal 4 and its climb in the
* gap, and each outn 6.3 fF with its shorter jog; stage 7's outputs also carry the sense lines
* under the slice to the OTA and the columns to their pins, and stage 1's folding nodes the run
* over stage 1 to the integrator.
Cw1p o1p vss 8f
Cw1n o1n vss 6.6f
Cw2p o2p vss 8f
Cw2n o2n vss 6.6f
Cw3p o3p vss 8f
Cw3n o3n vss 6.6f
Cw4p o4p vss 8f
Cw4n o4n vss 6.6f
Cw5p o5p vss 8f
Cw5n o5n vss 6.6f
Cw6p o6p vss 8f
Cw6n o6n vss 6.6f
Cw7p outp vss 15f
Cw7n outn vss 16f
Cwinp inp vss 8f
Cwinn inn vss 8f
Cwf1p f1p vss 16f
Cwf1n f1n vss 16f
Cwf2p f2p vss 1f
Cwf2n f2n vss 1f
Cwf3p f3p vss 1f
Cwf3n f3n vss 1f
Cwf4p f4p vss 1f
Cwf4n f4n vss 1f
Cwf5p f5p vss 1f
Cwf5n f5n vss 1f
Cwf6p f6p vss 1f
Cwf6n f6n vss 1f
Cwf7p f7p vss 1f
Cwf7n f7n vss 1f
* the shared lines run the length of the row on metal 5 and through the channel under it
Cwsum isum vss 150f
Cwctrl ctrl vss 80f
Cwvbn vbn vss 140f
Cwvbnc vbnc vss 160f
Cwvbpc vbpc vss 130f
Cwvbp vbp vss 120f
Cwsense senseref vss 120f
Cwvcm vcm vss 160f
Cwvbo vbo vss 20f
Cwiref iref vss 35f
Cwdinp dinp vss 25f
Cwdinn dinn vss 25f
Cwrssi rssi vss 20f
.ends
