* Kadlim slice edge testbench, one differential step each way shaped like stage 7's edge

* BIAS
vdd vdd 0 {vdd}
biref vdd iref i = 2u*(temper+273.15)/300.15
xbias vdd 0 iref vbn vbnc vbpc vcm vbo senseref vbp kadlim_bias

* INPUT
* 500 mV pp differential about vcm, edges at 35 mV/ns, zero crossings at 27.14 ns and 127.14 ns
vdiff diff 0 pwl(0 -0.25 20n -0.25 34.29n 0.25 120n 0.25 134.29n -0.25)
ep outp vcm diff 0 0.5
en outn vcm diff 0 -0.5

* SLICE AND INVERTER PAIR
vlogic vlogic 0 {vlogic}
xslice vlogic 0 outp outn dinp dinn vbn kadlim_slice
vload vload 0 {vlogic}
xinvp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xinvn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(diff) v(dinp) v(dinn) v(vlogic)
tran 0.01n 200n
let half = v(vlogic)[0]/2
meas tran rise_p when v(dinp)=half rise=1
meas tran fall_p when v(dinp)=half fall=1
meas tran fall_n when v(dinn)=half fall=1
meas tran rise_n when v(dinn)=half rise=1
let dinp_rise = (rise_p - 27.143e-9)*1e9
let dinp_fall = (fall_p - 127.143e-9)*1e9
let difference_p = (rise_p - 27.143e-9 - fall_p + 127.143e-9)*1e9
let difference_n = (rise_n - 127.143e-9 - fall_n + 27.143e-9)*1e9
let worst = difference_p
if abs(difference_n) > abs(difference_p)
  let worst = difference_n
end
echo "dinp_rise_delay_ns = $&dinp_rise"
echo "dinp_fall_delay_ns = $&dinp_fall"
echo "edge_difference_ns = $&worst"
.endc
.end
