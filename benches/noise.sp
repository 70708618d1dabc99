* Kadlim input noise testbench
.option sparse
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
* the whole differential drive on one side, so inoise is the differential input density
vsp sp vcm dc 0 ac 1
rsp sp inp 10k
rsn vcm inn 10k

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(outp,outn) vsp dec 20 1meg 10meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise.dat inoise
.endc
.end
