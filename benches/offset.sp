* Kadlim output offset testbench
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
* zero input, both sides referred to vcm through 10 kOhm
rsp vcm inp 10k
rsn vcm inn 10k

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(outp) v(outn)
op
tran 10n 1u
let vdiff = v(outp) - v(outn)
meas tran vout avg vdiff from=0.5u to=1u
let vout_mv = vout*1e3
echo "vout_mv = $&vout_mv"
.endc
.end
