* Kadlim start-up testbench
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
* 10 us supply ramp; the reference current follows the supply as a bandgap core would
vdd vdd 0 pwl(0 0 10u {vdd})
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))*min(1, max(0, v(vdd)/{vdd}))
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
* DC differential input, 2 mV unless the run sets input_dc, half on each side; no tone
.param input_dc=2m
vsp sp vcm dc {input_dc/2}
vsn sn vcm dc {-input_dc/2}
rsp sp inp 10k
rsn sn inn 10k

* INTEGRATION
* Gear, because under the trapezoidal rule i(vdd) alternates from one time point to the next long
* after the outputs have settled, by up to 12%, and the 5% current condition never holds.
.option method=gear

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn) v(vcm) i(vdd)
tran 50n 250u 0 50n
let vdiff = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let vcm = v(vcm)
let idd = -i(vdd)
wrdata startup.dat vdiff vocm vcm idd
.endc
.end
