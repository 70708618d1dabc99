* Kadlim limit testbench
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))
xdut vdd 0 inp inn outp outn rssi vcm iref kadlim_top

* SOURCE
* 1 mV peak differential at 4.092 MHz, referred to vcm through 10 kOhm a side
vsp sp vcm dc 0 sin(0 0.5m 4.092e6 0 0 0)
vsn sn vcm dc 0 sin(0 0.5m 4.092e6 0 0 180)
rsp sp inp 10k
rsn sn inn 10k

* LOAD
vload vload 0 {vdd}
xloadp outp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

* INTEGRATOR PRESET
* The operating point settles the offset loop for zero input, but the tone-on balance can sit elsewhere.
* The integrator is held at a preset through the operating point and released 1 ns into the run.
vpreset holdlevel 0 dc 0.9
vhold hold 0 dc 1 pwl(0 1 1n 0)
shold xdut.xocl.ctrl holdlevel hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set dat = .dat
save v(outp) v(outn) v(xdut.xocl.ctrl) v(vdd) i(vdd) i(vload)

* NATURAL OPERATING POINT
alter vhold dc = 0
op
let natural = v(xdut.xocl.ctrl)
set first = $&natural
set preset = $&natural
alter vhold dc = 1

* NEWTON STEPS ON THE INTEGRATOR DRIFT
* runs 1 and 2 sit 2 mV apart and give the drift per volt of preset; runs 3 and 4 each step
* to where the previous run's drift extrapolates to zero
* drift is taken between four-period averages from 8 us on, after the tone-on transient, as the
* post script takes it
foreach pass 1 2 3 4
  echo "ctrl_preset_$pass = $preset"
  alter vpreset dc = $preset
  tran 0.5n 12u 0 1n
  meas tran ctrl_start avg v(xdut.xocl.ctrl) from=8u to=8.977516u
  meas tran ctrl_stop avg v(xdut.xocl.ctrl) from=11.022484u to=12u
  let vdiff = v(outp) - v(outn)
  let ctrl = v(xdut.xocl.ctrl)
  wrdata limit_$pass$dat vdiff ctrl
  let drift = (ctrl_stop - ctrl_start)/3.022484u
  if $pass = 1
    set drift1 = $&drift
    let next = $first + 2m
    set preset = $&next
  end
  if $pass = 2
    let slope = ($&drift - ($drift1))/2m
    set slope = $&slope
    let next = $first - ($drift1)/($slope)
    set preset = $&next
  end
  if $pass = 3
    let next = $preset - ($&drift)/($slope)
    set preset = $&next
  end
end

* SUPPLY POWER OVER THE WINDOW
meas tran idd avg i(vdd) from=4u to=12u
meas tran iload avg i(vload) from=4u to=12u
meas tran vsupply avg v(vdd) from=4u to=12u
let power = -idd*vsupply*1e6
let loadpower = -iload*vsupply*1e6
echo "power_uw = $&power"
echo "load_power_uw = $&loadpower"
.endc
.end
