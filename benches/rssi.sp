* Kadlim RSSI testbench
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
vsp sp vcm dc 0 sin(0 0.158m 4.092e6 0 0 0)
vsn sn vcm dc 0 sin(0 0.158m 4.092e6 0 0 180)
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
set dat = .dat
save v(rssi)

* SEVEN LEVELS
* 0.316 mV to 316 mV peak differential, 10 dB apart, half on each side
let level = 0
foreach half 0.158m 0.5m 1.58m 5m 15.8m 50m 158m
  let level = level + 1
  set step = $&level
  alter @vsp[sin] = [ 0 $half 4.092e6 0 0 0 ]
  alter @vsn[sin] = [ 0 $half 4.092e6 0 0 180 ]
  tran 1n 5u 0 2n
  let rssi = v(rssi)
  wrdata rssi_$step$dat rssi
  setplot const
end
.endc
.end
