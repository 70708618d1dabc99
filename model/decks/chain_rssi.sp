* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
* one level a run, half the differential amplitude on each side
vsp sp vcm dc 0 sin(0 {half} 4.092e6 0 0 0)
vsn sn vcm dc 0 sin(0 {half} 4.092e6 0 0 180)
rsp sp inp 10k
rsn sn inn 10k

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rssi)
tran 1n 6u 0 2n
let rssi = v(rssi)
wrdata chain_rssi.dat rssi
.endc
.end
