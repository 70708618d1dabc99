* kadlim_model
* The chain of kadlim_top in Verilog-A modules. The model cards (stage, rect, rect_input, ota,
* ocl, rssi) are written by the model bench from block runs at the same corner.
.subckt kadlim_model vdd vss inp inn outp outn rssi vcm

* INPUT RECTIFIER
Nrect0 inp inn vcm isum vdd vss rect_input

* GAIN STAGES
Ns1 inp inn corrp vcm o1p o1n vcm stage
Ns2 o1p o1n vcm vcm o2p o2n vcm stage
Ns3 o2p o2n vcm vcm o3p o3n vcm stage
Ns4 o3p o3n vcm vcm o4p o4n vcm stage
Ns5 o4p o4n vcm vcm o5p o5n vcm stage
Ns6 o5p o5n vcm vcm o6p o6n vcm stage
Ns7 o6p o6n vcm vcm outp outn vcm stage

* STAGE RECTIFIERS
Nrect1 o1p o1n vcm isum vdd vss rect
Nrect2 o2p o2n vcm isum vdd vss rect
Nrect3 o3p o3n vcm isum vdd vss rect
Nrect4 o4p o4n vcm isum vdd vss rect
Nrect5 o5p o5n vcm isum vdd vss rect
Nrect6 o6p o6n vcm isum vdd vss rect
Nrect7 outp outn vcm isum vdd vss rect

* OFFSET LOOP
Nota outp outn ctrl vcm ota
Nocl ctrl corrp vcm vcm ocl

* RSSI
Nrssi vdd isum rssi vss rssi
.ends
