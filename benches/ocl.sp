* Kadlim offset loop testbench
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
rsp vcm inp 10k
rsn vcm inn 10k

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

* LOOP PROBE
* The loop gain comes from the impedance at the integrator node with the loop working and
* with it killed by shorting the last-stage outputs together (Blackman).
iprobe 0 xdut.ctrl dc 0 ac 1
ckill outp outn 1e-18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save xdut.ctrl
ac dec 20 1 100meg
let working = v(xdut.ctrl)
alter ckill c = 1
ac dec 20 1 100meg
let killed = v(xdut.ctrl)
let loop = killed/ac1.working - 1
let lre = real(loop)
let lim = imag(loop)
wrdata loop.dat lre lim
.endc
.end
