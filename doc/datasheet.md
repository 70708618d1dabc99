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

The gain stage, with its common-mode feedback and output rectifier, is the drawn cell (44.6 x 41.5 um, DRC and LVS clean). The other blocks are schematics.

![Drawn gain stage](kadlim_stage.png)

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
| rssi | output | RSSI voltage from the source-follower buffer, rising with input level |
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
| Logic supply vlogic, set apart from vdd by each corner (1.6 V at ss_cold and ff_hot, 1.98 V at ss_hot and ff_cold) | 1.6 | 1.8 | 1.98 | V |

## Electrical characteristics

Unless noted, each figure comes from the whole `signoff run signoff/kadlim.toml` of the CI run recorded in doc/notes/ci-time.md at the five corners tt (1.8 V, 27 C), ss_cold and ss_hot (1.6 V, -40 and 85 C, resistors and capacitors high) and ff_cold and ff_hot (1.98 V, -40 and 85 C, resistors and capacitors low). In that run the gain stage is simulated from its extracted layout (capacitance only) seven times and the other blocks from their schematics. Min and max are over the corners, and typ is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Small-signal gain | input to last stage | 61.2 | 66.3 | 69.5 | dB | extracted stage |
| Lower -3 dB edge | offset loop closed | 35.0 | 41.9 | 45.3 | kHz | extracted stage |
| Upper -3 dB edge | with the slice's load | 8.69 | 9.98 | 11.17 | MHz | extracted stage |
| Limited swing | 1 mV peak at 4.092 MHz, peak to peak differential | 398 | 523 | 638 | mV | extracted stage |
| Duty cycle | 1 mV peak, offset loop at its tone-on balance | 49.54 | 49.70 | 49.82 | % | extracted stage |
| Duty cycle over mismatch | 16 samples at tt and at ss_cold | 47.60 | | 52.29 | % | extracted stage |
| Output common mode in limiting | against vcm | 1.7 | 4.6 | 11.0 | mV | extracted stage |
| Inverter output duty | the output farther from 50% | 50.37 | 50.51 | 50.67 | % | extracted stage, slice schematic |
| Inverter output duty over mismatch | 16 samples at tt and at ss_cold | 46.96 | | 52.40 | % | extracted stage, slice schematic |
| Inverter output distance from its rails | | | 0.0 | 0.0 | % of vlogic | extracted stage, slice schematic |
| Slice delay | differential zero crossing to the inverter input at half of vlogic, worst edge | 4.98 | 6.18 | 8.25 | ns | extracted stage, slice schematic |
| Slice edge-delay difference | rising against falling | 0.46 | 0.66 | 0.91 | ns | extracted stage, slice schematic |
| Slice trip point | kadlim_slice alone, differential input | -4.69 | 2.15 | 2.15 | mV | schematic |
| RSSI slope | 0.316 to 100 mV peak | 1.74 | 2.82 | 4.12 | mV/dB | extracted stage |
| RSSI intercept | where the fitted line reaches 0 V | -459 | -336 | -272 | dBV | extracted stage |
| RSSI conformity | six levels, 0.316 to 100 mV peak | | 0.24 | 0.44 | dB | extracted stage |
| RSSI conformity, extended | seven levels, to 316 mV peak | | 0.32 | 0.63 | dB | extracted stage |
| RSSI noise floor | input level where noise lifts RSSI by 1 dB, tt | | -71.5 | | dBV peak | model, before the loop split (doc/rssi-sweep.md) |
| Input noise density | 4.092 MHz, 18.2 nV/rtHz of source resistors removed, tt and ss_hot | | 34.19 | 39.19 | nV/rtHz | extracted stage |
| Power | 1.8 V, 27 C, with iref and the slice, 1 mV tone | | 335.6 | | uW | extracted stage |
| Start-up | 10 us supply ramp, 2 mV at the input | 35.2 | 48.0 | 67.9 | us | extracted stage |
| Start-up over mismatch | 12 samples at ss_cold and at ss_hot | 23.5 | | 180.2 | us | extracted stage |
| Output offset over mismatch | zero input, 1.6 V, slow devices with resistors and capacitors high, 40 samples at -40 C and 40 at 85 C | -4.2 | | 5.6 | mV | extracted stage, 80 of 80 samples |
| CMFB phase margin | stage 4 | 74.9 | 77.6 | 79.7 | deg | extracted stage |
| Offset-loop phase margin | | 69.0 | 72.5 | 74.5 | deg | extracted stage |
| Stage pole | one drawn stage loaded by the next, tt, ss_hot, ff_cold | 34.2 | 37.6 | 40.3 | MHz | extracted stage, signoff/kadlim_stage.toml |
| Stage gain | same run | 8.68 | 9.39 | 9.84 | dB | extracted stage, signoff/kadlim_stage.toml |
| Model RSSI against transistors | six levels, tt | | 0.18 | | dB | model bench |

The RSSI is reported with its own slope and intercept at each corner because there is no trim. Its slope follows the resistor corner and temperature, as the curves below show, so a receiver that converts the RSSI to a level must calibrate slope and intercept, or accept a slope anywhere from 1.74 to 4.12 mV/dB.

The crossings and the recorded runs below were made on the previous circuits and have not been rerun. The crossings of the specification's ranges (ss cold at 1.98 V, ff hot at 1.6 V, passives against transistors and a constant reference current) are in [crossings.md](crossings.md), run by `make crossings`. Every row run there is met, except power at the two fast and hot crossings, which is judged at tt only. Runs with 15 mV of DC at the input are in [recorded-runs.md](recorded-runs.md) (`make recorded`).

## Supply current by block

The table is generated by `make currents` into [currents.md](currents.md): an operating point at tt (1.8 V, 27 C) with no input, each block on its own metered supply, the stage extracted and the other blocks as schematics.

| Block | Current (uA) | Power (uW) |
|---|---:|---:|
| Gain stage (kadlim_stage), extracted, all 7 (23.014 to 23.044 uA each) | 161.126 | 290.03 |
| Bias (kadlim_bias), without iref | 5.956 | 10.72 |
| Reference current iref | 2.000 | 3.60 |
| RSSI (kadlim_rssi), with the rectifiers' isum | 9.731 | 17.52 |
| Offset-loop OTA (kadlim_ota) | 1.472 | 2.65 |
| Offset-loop integrator and feedback pair (kadlim_ocl) | 2.719 | 4.89 |
| Demodulator interface (kadlim_slice), from vlogic | 9.308 | 16.75 |
| Input rectifier (kadlim_rect_input), vdd side | 0.671 | 1.21 |
| Sum of blocks | 192.983 | 347.37 |
| Bench supply i(vdd) | 192.983 | 347.37 |

The idle figure is 12 uW above the limit bench's power at tt. In a noiseless operating point the two comparators of kadlim_slice sit exactly at balance, so each driver rests at mid-rail and draws shoot-through current (9.31 uA for the slice, against 2.45 uA with the 1 mV tone). In operation the chain limits on its own noise, about 44 nV/rtHz at the input times a gain near 2,750 over a 10 MHz band, so the last stage never rests at balance and the slice switches. No row judges the idle draw, and it is not run with noise.

## Curves

The curves below were drawn on the circuits before the split offset loop, the shared common-mode line and kadlim_slice, and have not been redrawn, so they show the previous loop's lower edge near 110 kHz. They are drawn by `doc/plots.py` (`make plots`) from `signoff sim` runs with nominal devices, the stage extracted and the other blocks as schematics. The model's sweep on the RSSI plot comes from `make rssi-sweep`.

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

`model/kadlim_model.spice` wires them as kadlim_top is wired. The model bench (`python3 -m kadlim.model bench`, bench `model` of signoff/kadlim.toml) takes every parameter from block runs at the corner it runs at: a DC transfer of three stages in a row and an AC run of one loaded stage, DC sweeps of both rectifier cells, the RSSI block and the offset loop, and a .noise run of the chain. The OTA's share, mirror pole and input pole are fitted to the magnitude of its transconductance into a held integrator. The fit leaves out about 150 ns of the OTA's excess phase, so the model's passband near 250 kHz reads flatter than the transistors', and the model is not used for the loop's peaking. It then runs the model, and the transistor chain with the same source and load, at the six levels of the RSSI bench. The table gives the run `signoff sim signoff/kadlim.toml model --corner tt`, with the stage extracted in both the block runs and the chain. The largest difference is 0.18 dB, and the model's own conformity is 0.20 dB with a slope of 2.835 mV/dB, against 2.825 mV/dB on transistors. The rectifier law fits its DC sweeps within 7.6 nA of a 1.48 uA tail.

| Level (mV peak) | Transistors (mV) | Model (mV) | Difference (dB) |
|---:|---:|---:|---:|
| 0.316 | 752.12 | 752.09 | -0.01 |
| 1 | 779.24 | 779.47 | +0.08 |
| 3.16 | 807.52 | 807.89 | +0.13 |
| 10 | 836.00 | 836.45 | +0.16 |
| 31.6 | 864.47 | 864.97 | +0.18 |
| 100 | 893.02 | 893.51 | +0.17 |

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
| Resistors | | res_high_po, all 0.69 um wide | the widths that Magic's generators draw, and one width so ratios hold over the corners |
| RSSI | not part of the design | eight full-wave rectifiers, current-summing load, filter and PMOS follower | the product needs an RSSI over 50 dB |
| Input rectifier | | 0.87 of a stage rectifier's tail | its top-decade step matches a stage's |
| Offset cancellation | not part of the design | five-transistor OTA beside stage 7, 84 pF MIM integrator and a degenerated nfet_01v8_lvt feedback pair into stage 1's folding nodes beside stage 1, joined by ctrl alone | seven stages of DC gain would otherwise saturate on their own offset, and only a slow node may cross the row |
| OTA input low-pass | | 600 kOhm of res_high_po a side ahead of the OTA | keeps the pair's gate capacitance off stage 7 at the IF, and keeps the OTA near balance at tone-on, where it sees the limited output's average |
| OTA devices | | each input and mirror device a series stack of L=20 devices, one 100 nA tail | offset of the pair and mirror under 2.5 mV sigma, and one tail, whose error is common mode |
| OTA cascodes | | two nfet_01v8_lvt cascodes on vcm above the pair | equal drain voltages on both sides, so the systematic offset stays under 1 mV |
| OTA mirror follower | | an nfet_01v8_lvt follower closes the mirror | keeps the mirror side out of triode at the slow corners |
| OTA mirror capacitor | | 4.9 pF on the mirror node, split between vdd and vss | holds the mirror half's pole near 10 kHz, so its lag leaves the loop and the passband stays flat; the split keeps start-up from charging it through the mirror |
| Feedback-pair sinks | | degenerated by 100 kOhm of res_high_po, no cascode | their noise current into stage 1's folding nodes falls by about 2.4 times in power at no current |
| Demodulator interface | inverter pair on the last stage | kadlim_slice: a five-transistor comparator and a small driver a side, on the inverters' rail | the last stage cannot reach the inverter's threshold on DC, and a decision before the inverter keeps its threshold spread out of the duty |
| Bias | | one PTAT reference, cascoded lines, common-mode reference | one reference for the whole IP, and constant gm of the weak-inversion pairs over temperature |
| Power | 96.5 uW, limiter alone | 336 uW, the whole IP with iref and the slice | rectifiers, offset loop, RSSI and bias added |

## Known limits

These items are not met. Each stays in `signoff/pending` with its best figure. The first is a project row; no row of the specification is missed.

| Item | Best figure | Notes |
|---|---|---|
| Inverter duty over mismatch (project row), 47 to 53% | 46.96% at ss_cold sample 10, the other 31 samples inside | the chain's own duty is 47.60% in that sample; three attempts in doc/notes/slice-comparator.md |
| Input noise budget of the plan, 36 nV/rtHz at ss_hot | 39.19 nV/rtHz at ss_hot, 34.19 at tt (the row's 40 is met) | a first stage of its own with a wider pair reached 35.97 on the schematic and needs a second drawn cell (doc/notes/first-stage-cell.md) |
| Offset-loop range, 15 mV at the input | holds 15 mV at ss_cold and ss_hot on nominal devices with no margin, ctrl at -0.33 V against the plan's 0.25 V | DC sweeps in 5 mV steps, no mismatch sample (doc/notes/offset-ota-budget.md) |
| Stage output common mode over mismatch, plan 10 mV | -30.0 to +45.1 mV over 20 samples at each slow corner, +12.0 to +23.9 mV nominal | doc/notes/shared-common-mode-reference.md |
| Slice delay, plan 2.4 ns | 4.98 to 8.25 ns after the differential zero crossing, common to both edges | the edge-delay difference, 0.46 to 0.91 ns, is what moves the duty (doc/notes/slice-comparator.md) |

The slice draws 9.3 uA at a noiseless balance (see the current table), which no row judges.
