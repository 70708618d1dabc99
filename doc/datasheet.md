# Kadlim datasheet

Kadlim is a limiting amplifier with a received-signal-strength indicator (RSSI) for the 4.092 MHz low-IF path of a low-power receiver, built on SKY130 1.8 V devices. Seven identical folded-cascode stages of about 9.4 dB each turn a sub-millivolt IF into a hard-limited differential signal for the demodulator. Eight full-wave rectifiers, one at the chain input and one on each stage output, sum their currents into an RSSI load with a source-follower buffer, and a slow offset-cancellation loop closes around the chain. Each stage has a source-degenerated diode load, so its gain is A = gm1 (1/gm4 + Rs) and the same gain needs far less input gm than a plain diode load. The whole IP, with its demodulator interface, draws 336 uW at 1.8 V.

## Block diagram

```
          10k                                                               comparators   inverter pair
 inp_src --/\/\--+--> [stage 1] -> [stage 2] -> ... -> [stage 7] --+--> [kadlim_slice] --> (sky130_fd_sc_hd)
 inn_src --/\/\--+       ^  |          |                  |       |      dinp/dinn, on vlogic
                 |       |  | isum     | isum             | isum  |
            [rect 0]     |  v          v                  v       v
                 | isum  [kadlim_ocl] <====== ctrl ====== [kadlim_ota]
                 +---------------------> [kadlim_rssi] --> rssi
 iref (PTAT) --> [kadlim_bias] --> vbn vbnc vbpc vcm vbo senseref vbp (to every block)
```

Every block is drawn in Magic from the kit's device generators, and the whole IP is one macro, kadlim_top, of 505.1 x 265.5 um (see Layout below).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.6 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential IF input, DC-referred to vcm through the source |
| outp, outn | output | limited differential output of the last stage, common mode near vcm, where the limit figures are read |
| vlogic | supply | logic supply of kadlim_slice, the rail of the demodulator's inverters; its current counts in Kadlim's power |
| dinp | output | rail to rail on vlogic, high when outp is above outn; drives one sky130_fd_sc_hd__inv_1 |
| dinn | output | rail to rail on vlogic, high when outn is above outp; drives the other inverter |
| rssi | output | RSSI voltage from the source-follower buffer, rising with input level. It drives a capacitive load, such as a converter's sampling capacitor. It sources at most its follower's 1 uA bias, so it takes no resistive load. |
| vcm | output | common-mode reference, about 0.97 V at tt, to which the IF source returns |
| iref | input | reference current sunk by Kadlim, 2 uA at 27 C, proportional to absolute temperature |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.6 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current iref at 27 C, PTAT | | 2.0 | | uA |
| Source resistance, each side | | 10 | | kOhm |
| IF | | 4.092 | | MHz |
| Load on dinp and dinn | | one sky130_fd_sc_hd__inv_1 each, on vlogic | | |
| Load on rssi | | drives a capacitive load, such as a converter's sampling capacitor. It sources at most its follower's 1 uA bias, so it takes no resistive load. | | |
| Logic supply vlogic, set apart from vdd by each corner (1.6 V at ss_cold and ff_hot, 1.98 V at ss_hot and ff_cold) | 1.6 | 1.8 | 1.98 | V |

## Electrical characteristics

Unless noted, each figure comes from the whole `signoff run signoff/kadlim.toml` of the last CI run recorded in doc/notes/ci-time.md (commit c878e10; the third, fifth, sixth and seventh runs gave the same chain figures, and the seventh, on commit 5e041ab, adds the upper edge with vlogic at 1.6 V) at the five corners tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40 and 85 C, resistors and capacitors high) and ff_cold and ff_hot (1.98 V, -40 and 85 C, resistors and capacitors low). In that run every leaf is simulated from its extracted layout (capacitance only), and the routes between cells are the estimates of spice/kadlim_top.spice, which cover each route's capacitance in the macro's extraction, lumped to ground, but not the coupling between dinp and dinn (see Layout). Min and max are over the corners, and typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Small-signal gain | input to last stage | 60.5 | 66.4 | 70.1 | dB | extracted leaves |
| Lower -3 dB edge | offset loop closed | 34.2 | 45.8 | 53.1 | kHz | extracted leaves |
| Upper -3 dB edge | with the slice's load | 8.25 | 9.53 | 10.68 | MHz | extracted leaves |
| Upper -3 dB edge, logic supply low | ss_hot devices, vdd and vlogic both 1.6 V | 7.99 | | | MHz | extracted leaves |
| Upper -3 dB edge, whole macro | flat extraction, tt, ss_hot and ff_cold | 8.20 | 9.53 | 10.41 | MHz | extracted macro, signoff/kadlim_top.toml |
| Limited swing | 1 mV peak at 4.092 MHz, peak to peak differential | 388 | 509 | 622 | mV | extracted leaves |
| Duty cycle | 1 mV peak, offset loop at its tone-on balance | 49.54 | 49.66 | 49.80 | % | extracted leaves |
| Duty cycle over mismatch | 16 samples at tt and at ss_cold | 46.56 | | 51.28 | % | extracted leaves |
| Output common mode in limiting | against vcm | 1.7 | 4.9 | 11.8 | mV | extracted leaves |
| Inverter output duty | the output farther from 50% | 50.62 | 50.77 | 50.87 | % | extracted leaves |
| Inverter output duty over mismatch | 16 samples at tt and at ss_cold | 48.41 | | 53.51 | % | extracted leaves |
| Inverter output distance from its rails | | | 0.0 | 0.0 | % of vlogic | extracted leaves |
| Slice delay | differential zero crossing to the inverter input at half of vlogic, worst edge | 7.71 | 9.67 | 13.60 | ns | extracted leaves |
| Slice edge-delay difference | rising against falling, extracted leaves with route estimates to ground. On the drawn macro, dinp and dinn couple along their route, and the difference exceeds the maximum here at ss_cold | 0.96 | 1.51 | 1.96 | ns | extracted leaves |
| Slice trip point | kadlim_slice alone, differential input | -1.31 | 2.03 | 4.26 | mV | extracted slice and bias |
| RSSI slope | 0.316 to 100 mV peak | 1.70 | 2.83 | 4.21 | mV/dB | extracted leaves |
| RSSI intercept | where the fitted line reaches 0 V | -458 | -332 | -269 | dBV | extracted leaves |
| RSSI conformity | six levels, 0.316 to 100 mV peak | | 0.24 | 0.48 | dB | extracted leaves |
| RSSI conformity, extended | seven levels, to 316 mV peak | | 0.32 | 0.67 | dB | extracted leaves |
| RSSI noise floor | input level where noise lifts RSSI by 1 dB, tt | | -71.5 | | dBV peak | model, before the loop split (doc/rssi-sweep.md) |
| Input noise density | 4.092 MHz, 18.2 nV/rtHz of source resistors removed, tt and ss_hot | | 34.14 | 38.92 | nV/rtHz | extracted leaves |
| Power | 1.8 V, 27 C, with iref and the slice, 1 mV tone | | 336.4 | | uW | extracted leaves |
| Start-up | 10 us supply ramp, 2 mV at the input | 34.0 | 46.5 | 65.4 | us | extracted leaves |
| Start-up over mismatch | 12 samples at ss_cold and at ss_hot | 6.5 | | 181.8 | us | extracted leaves |
| Output offset over mismatch | zero input, 1.6 V, slow devices with resistors and capacitors high, 40 samples at -40 C and 40 at 85 C | -6.1 | | 3.0 | mV | extracted leaves, 80 of 80 samples |
| Output offset, whole macro | zero input, nominal devices, tt, ss_hot and ff_cold | -0.78 | -0.31 | 0.19 | mV | extracted macro, signoff/kadlim_top.toml |
| CMFB phase margin | stage 4 | 74.7 | 77.7 | 80.1 | deg | extracted leaves |
| Offset-loop phase margin | | 71.4 | 72.9 | 74.9 | deg | extracted leaves |
| Stage pole | one drawn stage loaded by the next, tt, ss_hot, ff_cold | 34.1 | 37.6 | 40.2 | MHz | extracted stage, signoff/kadlim_stage.toml |
| Stage gain | same run | 8.58 | 9.39 | 9.91 | dB | extracted stage, signoff/kadlim_stage.toml |
| Model RSSI against transistors | six levels, tt | | 0.34 | | dB | model bench |

The RSSI is reported with its own slope and intercept at each corner because there is no trim. Its slope follows the resistor corner and temperature, as the curves below show, so a receiver that converts the RSSI to a level must calibrate slope and intercept, or accept a slope anywhere from 1.70 to 4.21 mV/dB.

The crossings and the recorded runs below were made on earlier circuits and have not been rerun. The crossings of the specification's ranges (ss cold at 1.98 V, ff hot at 1.6 V, passives against transistors and a constant reference current) are in [crossings.md](crossings.md), run by `make crossings`. Every row run there is met, except power at the two fast and hot crossings, which is judged at tt only. Runs with 15 mV of DC at the input are in [recorded-runs.md](recorded-runs.md) (`make recorded`).

## Supply current by block

The table is generated by `make currents` into [currents.md](currents.md): an operating point at tt (1.8 V, 27 C) with no input, each block on its own metered supply, every leaf extracted from its layout.

| Block | Current (uA) | Power (uW) |
|---|---:|---:|
| Gain stage (kadlim_stage), extracted, all 7 (23.015 to 23.032 uA each) | 161.122 | 290.02 |
| Bias (kadlim_bias), without iref | 5.956 | 10.72 |
| Reference current iref | 2.000 | 3.60 |
| RSSI (kadlim_rssi), with the rectifiers' isum | 9.743 | 17.54 |
| Offset-loop OTA (kadlim_ota) | 1.472 | 2.65 |
| Offset-loop integrator and feedback pair (kadlim_ocl) | 2.572 | 4.63 |
| Demodulator interface (kadlim_slice), from vlogic | 9.344 | 16.82 |
| Input rectifier (kadlim_rect_input), vdd side | 0.672 | 1.21 |
| Sum of blocks | 192.881 | 347.18 |
| Bench supply i(vdd) | 192.881 | 347.19 |

The idle figure is 11 uW above the limit bench's power at tt. In a noiseless operating point the two comparators of kadlim_slice sit exactly at balance, so each driver rests at mid-rail and draws shoot-through current (9.34 uA for the slice, against 3.0 uA with the 1 mV tone). In operation the chain limits on its own noise, about 44 nV/rtHz at the input times a gain near 2,750 over a 10 MHz band, so the last stage never rests at balance and the slice switches. No row judges the idle draw, and it is not run with noise.

## Layout

Kadlim is delivered as one drawn macro, kadlim_top, 505.1 x 265.5 um. It is assembled by `layout/kadlim_top.tcl` from the seven drawn leaf cells, which sit as subcells and are joined by explicit routes outside them. The seven gain stages stand in one row in one orientation, 2.6 um apart, along the signal path. The input rectifier is beside stage 1, and the slice and the offset-loop OTA follow stage 7. The integrator lies under the row at the chain's input end, turned upside down so its pins face the row, and the bias and RSSI lie under the row's other half. Between the cells, metal 3 runs vertically and metal 4 horizontally. The shared lines (vbp, vbpc, senseref, isum, vcm, vbnc, vbn) run the length of the row as metal 5 tracks over every stage's pins, fall to a metal 4 channel under the row in a band of columns left of the row, and reach the blocks below from there. ctrl runs in that channel between two vss shields, from the OTA to the integrator. vdd is strapped in metal 5 along the left edge and vss along the right edge.

![Drawn macro](kadlim_top.png)

![Drawn gain stage](kadlim_stage.png)

| Cell | Size (um) | Own row, at tt, ss_hot and ff_cold | Worst, extracted |
|---|---|---|---|
| kadlim_stage | 44.6 x 41.5 | stage pole loaded by the next stage, at least 30 MHz | 34.1 MHz (ss_hot) |
| kadlim_rect_input | 7.6 x 12.1 | isum rise at 100 mV DC, 125 to 170 nA | 144.5 nA (ff_cold) |
| kadlim_ota | 93.8 x 65.3 | transconductance near balance, 0.3 to 0.6 uS | 0.361 uS (ss_hot) |
| kadlim_ocl | 226.2 x 199.2 | feedback-pair transconductance, 5.5 to 9 uS | 6.28 uS (ss_hot) |
| kadlim_bias | 89.6 x 74.0 | tail-sink copy against iref/2, within 10% | -6.74% (ff_cold) |
| kadlim_rssi | 55.5 x 38.0 | RSSI rise from 6 to 12 uA of isum, 270 to 420 mV | 300.6 mV (ff_cold) |
| kadlim_slice | 26.2 x 9.2 | rising less falling edge delay, within 2.5 ns | 2.09 ns (ff_cold) |

Each leaf is DRC clean in KLayout's deck and in Magic's full rules and matches its schematic in LVS, in its own configuration (signoff/CELL.toml); the figures come from the CI run of doc/notes/ci-time.md. The macro itself is DRC and LVS clean on its flat layout in signoff/kadlim_top.toml, and its LEF passes signoff's checks there.

### Pins of the macro

Positions are measured from the macro's lower left corner, along the edge named.

| Pin | Edge | Layer | Position (um) |
|---|---|---|---|
| inn | top | metal 3 | x = 33.2 |
| inp | top | metal 3 | x = 34.2 |
| outn | top | metal 3 | x = 365.8 |
| outp | top | metal 3 | x = 368.9 |
| vlogic | right | metal 4 | y = 264.3 |
| dinn | right | metal 4 | y = 263.3 |
| dinp | right | metal 4 | y = 262.3 |
| vss | right | metal 5 strap, 1.6 um wide | y = 126.7 to 218.5 |
| vcm | left | metal 4 | y = 211.3 |
| iref | left | metal 4 | y = 206.3 |
| vdd | left | metal 5 strap, 1.6 um wide | y = 0 to 259.8 |
| rssi | bottom | metal 3 | x = 386.5 |

inp and inn are 1.0 um apart, so the receiver's router must reach them on metal 3 from above or carry them out on metal 4.

### Views

| View | Made by | Where |
|---|---|---|
| GDS | `make layout`, from the Magic scripts in layout/ | build/layout/kadlim_top.gds and one GDS a leaf |
| LEF | `make layout` (Magic's `lef write -hide`, every pin on its metal, the rest an obstruction) | build/layout/kadlim_top.lef |
| Extracted netlist, capacitance only, flat | `signoff extract signoff/kadlim_top.toml kadlim_top` | build/extracted/kadlim_top.spice |
| Schematic for LVS | `make layout`, from spice/kadlim_top.spice less its route estimates | build/schematic/kadlim_top.spice |

None of these files is committed.

### Routes

The chain benches of signoff/kadlim.toml simulate every leaf extracted and carry the routes between cells as the stated estimates of spice/kadlim_top.spice. `make routes` compares those estimates with the macro's flat extraction net by net and writes [routes.md](routes.md): each estimate covers its route's total capacitance (the largest ratio of route to estimate is 0.98). Each inter-stage outp carries about 7.8 fF of route and each outn 6.3 fF, stage 7's outputs 14.0 and 15.0 fF with the sense lines to the OTA, and stage 1's folding nodes 13.4 and 15.3 fF with the run to the integrator. The extraction holds no capacitor from any stage-6 or stage-7 net onto stage 1's inputs or folding nodes, because the two ends of the row lie about 250 um apart.

The upper edge at ss_hot is the figure the routes take most. It read 8.69 MHz with only the stage drawn, 8.74 MHz with every leaf drawn and the earlier 5 fF estimates, 8.25 MHz in CI with the estimates that cover the routes, and 8.20 MHz on the macro's flat extraction (macro_f_high). On the same flat extraction the gain reads 60.6 to 70.1 dB and the zero-input output offset -0.78 to +0.19 mV on nominal devices, so coupling along the row shows no effect there.

## Curves

The curves below were drawn on the circuits before the split offset loop, the shared common-mode line, kadlim_slice and the drawn leaves, and have not been redrawn, so they show the previous loop's lower edge near 110 kHz. They were drawn by `doc/plots.py` (`make plots`) from `signoff sim` runs with nominal devices, the stage extracted and the other blocks as schematics. The model's sweep on the RSSI plot comes from `make rssi-sweep`.

![Gain against frequency at the five corners](gain.png)

![RSSI against input level at the five corners, with the model's sweep to the noise floor](rssi.png)

![Limited output at 1 mV peak, tt](limited.png)

![Start-up at tt](startup.png)

## Behavioural model

The Verilog-A model in `model/` is compiled by OpenVAF and loaded by ngspice. It has five modules, each reading like its equation:

| Module | Law | Parameters |
|---|---|---|
| kadlim_stage_va | vout = swing tanh(gain (vin + offset) / swing) behind one pole, and an output common mode that falls with the square of the swing | gain, swing, pole, offset, cm_zero, cm_follow, cm_swing |
| kadlim_rect_va | i = tail (e^xp + e^xn) / (e^xp + e^xn + ratio), with x = (v - vref + dibl v_isum) / n vt | tail, ratio, slope, dibl |
| kadlim_ota_va | input low-pass into a tanh OTA whose output is shared between a direct half and a slow mirror half | ota_current, ota_input, ota_offset, pole, mirror_share, mirror_pole |
| kadlim_ocl_va | integrator and tanh feedback pair, referred to stage 1's input | capacitance, feedback, feedback_range, referral |
| kadlim_rssi_va | EKV summing diode, filtered current copy, quadratic load and follower | i_spec, vt0, slope, load_zero, r_trans, r_square, pole, shift, shift_slope, shift_curve |

`model/kadlim_model.spice` wires them as kadlim_top is wired. The model bench (`python3 -m kadlim.model bench`, bench `model` of signoff/kadlim.toml) takes every parameter from block runs at the corner it runs at: a DC transfer of three stages in a row and an AC run of one loaded stage, DC sweeps of both rectifier cells, the RSSI block and the offset loop, and a .noise run of the chain. The OTA's share, mirror pole and input pole are fitted to the magnitude of its transconductance into a held integrator. The fit leaves out about 150 ns of the OTA's excess phase, so the model's passband near 250 kHz reads flatter than the transistors', and the model is not used for the loop's peaking. It then runs the model, and the transistor chain with the same source and load, at the six levels of the RSSI bench. The table gives the model bench's run at tt in the last CI run of doc/notes/ci-time.md (commit c878e10), with every leaf extracted in both the block runs and the chain. The largest difference is 0.34 dB, and the model's own conformity is 0.19 dB with a slope of 2.850 mV/dB, against 2.834 mV/dB on transistors. The rectifier law fits its DC sweeps within 7.6 nA of a 1.48 uA tail.

| Level (mV peak) | Transistors (mV) | Model (mV) | Difference (dB) |
|---:|---:|---:|---:|
| 0.316 | 744.12 | 744.25 | +0.05 |
| 1 | 771.33 | 771.80 | +0.16 |
| 3.16 | 799.69 | 800.37 | +0.24 |
| 10 | 828.28 | 829.09 | +0.29 |
| 31.6 | 856.87 | 857.76 | +0.32 |
| 100 | 885.47 | 886.45 | +0.34 |

For records too long for transistors the model carries a seeded noise source at its input, sized from the chain's whole input density at 4.092 MHz (39.2 nV/rtHz at tt, source resistors included) and a 5 ns sample time. `make rssi-sweep` sweeps it from 100 mV down to 3 uV peak in 2.5 dB steps, once with and once without the noise, and writes [rssi-sweep.md](rssi-sweep.md). Noise lifts the RSSI by 0.3 dB at 0.316 mV and by 1 dB at -71.5 dBV (0.27 mV peak). Each noisy level is averaged over 27 us, so the lift scatters by about +/-0.3 dB.

## Changes from the 0.18 um design

The stage is carried over from Design of the 96.5 uW Limiting Amplifier Using a Low-Power Technique (sections II.1 to II.3), which gives a folded-cascode stage with a source-degenerated diode load at 9.5 dB, 1.8 V and 0.18 um.

| Item | 0.18 um design | Kadlim | Reason |
|---|---|---|---|
| Process | 0.18 um CMOS | SKY130, 1.8 V devices | the product's process |
| Supply and temperature | 1.8 V | 1.6 to 1.98 V, -40 to 85 C | the product's ranges |
| Stage gain | 9.5 dB | 9.4 dB at tt, 8.7 to 9.9 dB over the corners (drawn stage) | kept at or under 10 dB, so that each stage's rectifier keeps the RSSI close to its line |
| Input pair current | 24.5 uA in each input device and 16.9 uA in each diode of the plain folded stage, with the degeneration halving the gm needed | 9 uA tail for both devices, W = 40 um, L = 0.5 um | seven stages, eight rectifiers, the loop and the RSSI within 360 uW, and weak inversion gives the most gm per ampere |
| Diode load | degenerated diode | moderate-inversion nfet_01v8 diode (W = 6 um, L = 1.5 um, 4 fingers) over 15 kOhm of res_high_po | keeps gm1/gm4 near 1.1 at every corner, so the chain gain stays between 61 and 70 dB |
| Tail | current source | 27-finger sink over 5 kOhm | the tail then follows 1/R in part, so gm1 Rs moves less with the resistor corner |
| Folding sources | sized for the stage | at least 1.18 times the tail at every corner | neither load cuts off at full limiting, so the output common mode and the duty cycle hold |
| Common-mode feedback | CMFB block | sense at the midpoint of the split degeneration resistors, reference from one replica in the bias shared by all seven stages (senseref), five-transistor amplifier on the folding-source gates at 0.46 uA, loop gain at least 20 dB | no load on the outputs, output common modes close to vcm for the rectifiers, and 7 uA less than a replica in each stage |
| Resistors | | res_high_po at the widths Magic's generators draw: 0.69 um in the stage and the bias's replica, 0.35 um in the offset loop and the RSSI load, 1.41 um for the bias's short link | one width in each ratio, so ratios hold over the corners |
| RSSI | not part of the design | eight full-wave rectifiers, current-summing load, filter and PMOS follower | the product needs an RSSI over 50 dB |
| Input rectifier | | 0.87 of a stage rectifier's tail | its top-decade step matches a stage's |
| Offset cancellation | not part of the design | five-transistor OTA beside stage 7, 72 pF MIM integrator of 42 equal units and a degenerated nfet_01v8_lvt feedback pair into stage 1's folding nodes beside stage 1, joined by ctrl alone | seven stages of DC gain would otherwise saturate on their own offset, and only a slow node may cross the row; 72 pF keeps start-up over mismatch under 200 us with the loop drawn |
| OTA input low-pass | | 600 kOhm of res_high_po a side ahead of the OTA | keeps the pair's gate capacitance off stage 7 at the IF, and keeps the OTA near balance at tone-on, where it sees the limited output's average |
| OTA devices | | each input and mirror device a series stack of L=20 devices, one 100 nA tail | offset of the pair and mirror under 2.5 mV sigma, and one tail, whose error is common mode |
| OTA cascodes | | two nfet_01v8_lvt cascodes on vcm above the pair | equal drain voltages on both sides, so the systematic offset stays under 1 mV |
| OTA mirror follower | | an nfet_01v8_lvt follower closes the mirror | keeps the mirror side out of triode at the slow corners |
| OTA mirror capacitor | | 4.9 pF on the mirror node, split between vdd and vss | holds the mirror half's pole near 10 kHz, so its lag leaves the loop and the passband stays flat; the split keeps start-up from charging it through the mirror |
| Feedback-pair sinks | | degenerated by 100 kOhm of res_high_po, no cascode | their noise current into stage 1's folding nodes falls by about 2.4 times in power at no current |
| Demodulator interface | inverter pair on the last stage | kadlim_slice: a five-transistor comparator and a small driver a side, on the inverters' rail | the last stage cannot reach the inverter's threshold on DC, and a decision before the inverter keeps its threshold spread out of the duty |
| Bias | | one PTAT reference, cascoded lines, common-mode reference | one reference for the whole IP, and constant gm of the weak-inversion pairs over temperature |
| MIM capacitors | | arrays of equal units of at most 30 x 30 um | the largest unit Magic's generator draws |
| Power | 96.5 uW, limiter alone | 336 uW, the whole IP with iref and the slice | rectifiers, offset loop, RSSI and bias added |

## Known limits

These items are not met. Each stays in `signoff/pending` with its best figure. The first is a row of the specification, which was met with the stage alone drawn and misses in one sample with every leaf drawn.

| Item | Best figure | Notes |
|---|---|---|
| Duty cycle over mismatch, 47 to 53% | 46.56% at ss_cold sample 11 (47.22% at tt, the same die), the other 31 samples inside | stage 7's limited plateaus are asymmetric in that die, and the loop balances their average (doc/notes/duty-mismatch-drawn-leaves.md) |
| Inverter duty over mismatch (project row), 47 to 53% | 53.51, 53.39 and 53.0001% at ss_cold samples 11, 8 and 3, the other 29 inside | sample 11 is the die above; the drawn slice adds 0.96 to 1.96 ns of edge-delay difference (doc/notes/slice-comparator.md, doc/notes/slice-drawn-delay.md) |
| Input noise budget of the plan, 36 nV/rtHz at ss_hot | 38.92 nV/rtHz at ss_hot, 34.14 at tt (the row's 40 is met) | a first stage of its own with a wider pair reached 35.97 on the schematic and needs a second drawn cell (doc/notes/first-stage-cell.md) |
| Offset-loop range, 15 mV at the input | holds 15 mV at ss_cold and ss_hot on nominal devices with no margin, ctrl at -0.33 V against the plan's 0.25 V | DC sweeps in 5 mV steps on the schematic loop, no mismatch sample (doc/notes/offset-ota-budget.md) |
| Stage output common mode over mismatch, plan 10 mV | -30.0 to +45.1 mV over 20 samples at each slow corner, +12.0 to +23.9 mV nominal | doc/notes/shared-common-mode-reference.md |
| Upper -3 dB edge with vdd and vlogic both at 1.6 V, slow devices, 85 C (project row), 8 MHz | 7.99 MHz | the slice's comparators rest with their input pairs at the edge of triode, and their Miller load on stage 7 follows that rest state; three sizings were tried and left out (doc/notes/slice-low-logic-supply.md) |
| Slice delay, plan 2.4 ns | 7.7 to 13.6 ns after the differential zero crossing, common to both edges | the edge-delay difference is what moves the duty (doc/notes/slice-comparator.md) |

At the locked corners the upper -3 dB edge is met with a thin margin: 8.25 MHz at ss_hot in CI and 8.20 MHz on the macro's flat extraction, against 8 MHz (doc/notes/macro-upper-edge-routes.md). The slice draws 9.3 uA at a noiseless balance (see the current table), which no row judges. The matched quadrature channel and the digitized RSSI of the specification are not built yet.
