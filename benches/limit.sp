* Kadlim limit testbench
.include ../spice/kadlim_top.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
* iref_ptat=0 holds the reference at a constant 2 uA, for the crossings run
.param iref_ptat=1
biref vdd iref i = 2u*(1 + {iref_ptat}*((temper+273.15)/300.15 - 1))
vlogic vlogic 0 {vlogic}
xdut vdd 0 vlogic inp inn outp outn dinp dinn rssi vcm iref kadlim_top

* SOURCE
* 1 mV peak differential at 4.092 MHz, referred to vcm through 10 kOhm a side
* input_dc adds a DC differential input, half on each side
.param input_dc=0
vsp sp vcm dc {input_dc/2} sin({input_dc/2} 0.5m 4.092e6 0 0 0)
vsn sn vcm dc {-input_dc/2} sin({-input_dc/2} 0.5m 4.092e6 0 0 180)
rsp sp inp 10k
rsn sn inn 10k

* LOAD
vload vload 0 {vlogic}
xloadp dinp 0 0 vload vload demodp sky130_fd_sc_hd__inv_1
xloadn dinn 0 0 vload vload demodn sky130_fd_sc_hd__inv_1

* INTEGRATOR PRESET
* The operating point settles the offset loop for zero tone, but the tone-on balance can sit elsewhere.
* The hold stays open through the operating point, closes at 1 ns on the natural integrator voltage
* (ctrl against vcm, its other plate), steps it to the preset by 10 ns and opens again at 20 ns. Every
* run therefore starts from the closed-loop operating point, because a point solved with ctrl held can fail to
* converge where the closed loop does not. The hold is referred to vcm and not ground, because vcm
* settles for tens of microseconds after tone-on and would otherwise read as integrator drift.
vpreset holdlevel vcm dc 0 pwl(0 0 2n 0 10n 0)
vhold hold 0 dc 0 pwl(0 0 1n 0 1.5n 1 20n 1 20.5n 0)
shold xdut.ctrl holdlevel hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
set dat = .dat
save v(outp) v(outn) v(xdut.ctrl) v(vcm) v(vdd) v(vlogic) i(vdd) i(vload) i(vlogic)
save v(dinp) v(dinn) v(demodp) v(demodn) v(vload)

* NATURAL OPERATING POINT
op
let natural = v(xdut.ctrl) - v(vcm)
set natural = $&natural
set preset = $natural
alter vpreset dc = $natural

* PRESET SEARCH
* Three 3 us runs. The duty settles within 0.5 us of the release, so each run measures the
* integrator drift between four-period averages from 1 us on, as the post script does. Run 2
* steps 2 mV towards the balance. Run 3 takes a false-position step inside a bracket once the
* drift has changed sign, and otherwise a secant step of at most 2 mV, so that no preset can run
* the chain into saturation, where the drift no longer answers the preset.
set bracketed = 0
foreach pass 1 2 3
  echo "integrator_preset_$pass = $preset"
  alter @vpreset[pwl] = [ 0 $natural 2n $natural 10n $preset ]
  tran 0.5n 3u 0 2n
  let vdiff = v(outp) - v(outn)
  let integrator = v(xdut.ctrl) - v(vcm)
  let vocm = (v(outp) + v(outn))/2
  let vref = v(vcm)
  meas tran early avg integrator from=1u to=1.977516u
  meas tran late avg integrator from=2.022484u to=3u
  let slicep = v(dinp)
  let slicen = v(dinn)
  let logicp = v(demodp)
  let logicn = v(demodn)
  let rail = v(vload)
  wrdata limit_$pass$dat vdiff integrator vocm vref slicep slicen logicp logicn rail
  let drift = (late - early)/1.022484u
  set drift = $&drift
  echo "integrator_drift_$pass = $drift"

  * bracket ends, kept once the drift has changed sign
  if $pass > 1
    let product = ($lastdrift)*($drift)
    if $bracketed = 0 & product <= 0
      set bracketed = 1
      set lowpreset = $lastpreset
      set lowdrift = $lastdrift
      set highpreset = $preset
      set highdrift = $drift
    else
      if $bracketed = 1
        let product = ($lowdrift)*($drift)
        if product > 0
          set lowpreset = $preset
          set lowdrift = $drift
        else
          set highpreset = $preset
          set highdrift = $drift
        end
      end
    end
  end

  * next preset
  if $bracketed = 1
    let next = ($highpreset) - ($highdrift)*(($highpreset) - ($lowpreset))/(($highdrift) - ($lowdrift))
  else
    let step = 2m
    if $drift < 0
      let step = -2m
    end
    if $pass > 1
      let slope = (($drift) - ($lastdrift))/(($preset) - ($lastpreset))
      if slope < 0
        let step = -($drift)/slope
      end
      if step > 2m
        let step = 2m
      end
      if step < -2m
        let step = -2m
      end
    end
    let next = $preset + step
  end
  set lastpreset = $preset
  set lastdrift = $drift
  set preset = $&next
end

* SUPPLY POWER OVER THE WINDOW
meas tran idd avg i(vdd) from=1u to=3u
meas tran iload avg i(vload) from=1u to=3u
meas tran ilogic avg i(vlogic) from=1u to=3u
meas tran vsupply avg v(vdd) from=1u to=3u
meas tran vlogicsupply avg v(vlogic) from=1u to=3u
let power = -(idd*vsupply + ilogic*vlogicsupply)*1e6
let logicpower = -ilogic*vlogicsupply*1e6
let loadpower = -iload*vlogicsupply*1e6
echo "power_uw = $&power"
echo "load_power_uw = $&loadpower"
echo "logic_power_uw = $&logicpower"
.endc
.end
