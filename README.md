# Kadlim

Kadlim is a limiting amplifier with a received-signal-strength indicator (RSSI) for the 4.092 MHz low-IF path of a low-power receiver, on SKY130 1.8 V devices. Seven identical folded-cascode stages turn a sub-millivolt IF into a hard-limited signal for the demodulator, eight full-wave rectifiers sum into the RSSI, and a slow offset-cancellation loop closes around the chain. Each stage has a source-degenerated diode load, so its gain is A = gm1 (1/gm4 + Rs) and the same gain needs far less input gm than a plain diode load (Design of the 96.5 uW Limiting Amplifier Using a Low-Power Technique, section II.2). The whole IP, with its reference current, draws 336 uW at 1.8 V, the demodulator interface included.

```
          10k                                                                            inverter pair
 inp_src --/\/\--+--> [stage 1] -> [stage 2] -> ... -> [stage 7] --+--> [kadlim_slice] --> (sky130_fd_sc_hd)
 inn_src --/\/\--+       ^  |          |                  |       |     on vlogic           dinp dinn
                 |       |  | isum     | isum             | isum  |
            [rect 0]     |  v          v                  v       v
                 | isum  [kadlim_ocl] <====== ctrl ====== [kadlim_ota]
                 +---------------------> [kadlim_rssi] --> rssi
 iref (PTAT) --> [kadlim_bias] --> vbn vbnc vbpc vcm vbo senseref vbp (to every block)
```

## Results

The datasheet, with the pin table, operating conditions, the layout and its views, curves, the behavioural model and every change from the 0.18 um design, is [doc/datasheet.md](doc/datasheet.md).

Every block is drawn in Magic and signed off on its own (DRC in KLayout's deck and Magic's full rules, LVS, extraction and one row of its own), and the whole IP is one drawn macro, kadlim_top, 505.1 x 265.5 um, with its LEF. The extracted columns come from `signoff run signoff/kadlim.toml` in the last CI run of doc/notes/ci-time.md (commit c878e10; the third, fifth, sixth and seventh runs gave the same chain figures, and the seventh, on commit 5e041ab, adds the upper edge with vlogic at 1.6 V), at the five locked corners, with every leaf extracted (capacitance only) and the routes between cells as the estimates of spice/kadlim_top.spice, which cover each route's capacitance in the macro's extraction, lumped to ground, but not the coupling between dinp and dinn (doc/routes.md). The worst corner is the one nearest its limit. The model column comes from the Verilog-A model at tt, built by the model bench from block runs at that corner (`signoff sim signoff/kadlim.toml model --corner tt`, and `make rssi-sweep` for the noise floor).

| Figure | Limit | Extracted, tt | Extracted, worst corner | Model, tt | State |
|---|---|---|---|---|---|
| Gain, input to last stage | at least 56 dB | 66.4 dB | 60.5 dB (ff_cold) | | met |
| Lower -3 dB edge | at most 200 kHz | 45.8 kHz | 53.1 kHz (ss_hot) | | met |
| Upper -3 dB edge | at least 8 MHz | 9.53 MHz | 8.25 MHz (ss_hot) | | met |
| Upper -3 dB edge at ss_hot with vlogic also at 1.6 V (project row) | at least 8 MHz | | 7.99 MHz | | open |
| Limited swing, 1 mV peak in | at least 300 mV pp | 509 mV | 388 mV (ff_cold) | | met |
| Duty cycle, at the offset loop's tone-on balance | 47 to 53% | 49.66% | 49.54 to 49.80% | | met |
| Duty cycle, 16 mismatch samples at tt and ss_cold | 47 to 53% | | 46.56 to 51.28% | | open, 1 of 32 outside |
| Duty change still due at that balance (project row) | within 1% | 0.011% | 0.016% (ff_cold) | | met |
| Saturated output common mode against vcm (project row) | within 50 mV | 4.9 mV | 11.8 mV (ff_hot) | | met |
| Inverter outputs from their rails (project row) | at most 10% | 0.0% | 0.0% | | met |
| Inverter duty, the output farther from 50% (project row) | 47 to 53% | 50.77% | 50.62 to 50.87% | | met |
| Inverter duty, 16 mismatch samples at tt and ss_cold (project row) | 47 to 53% | | 48.41 to 53.51% | | open, 3 of 32 outside |
| Slice trip point, kadlim_slice alone (project row) | within 10 mV | 2.03 mV | -1.31 to 4.26 mV | | met |
| Slice output swing, kadlim_slice alone (project row) | at least 90% | 100.00% | 99.98% (ff_hot) | | met |
| RSSI conformity, 0.316 to 100 mV | at most 1.5 dB | 0.24 dB | 0.48 dB (ff_cold) | 0.19 dB | met |
| RSSI slope | reported | 2.83 mV/dB | 1.70 to 4.21 mV/dB | 2.85 mV/dB | |
| RSSI, model against transistors at six levels | within 1 dB | | | 0.34 dB | met |
| RSSI noise floor, 1 dB lift | reported | | | -71.5 dBV (earlier model) | |
| Rectifier law of the model against its block runs (project row) | within 20 nA | | | 7.6 nA | met |
| Input noise at 4.092 MHz, sources removed | at most 40 nV/rtHz | 34.14 | 38.92 (ss_hot) | | met; the plan's 36 is pending |
| Power at 1.8 V, 27 C, with the slice | at most 360 uW | 336.4 uW | | | met |
| CMFB phase margin | at least 60 deg | 77.7 deg | 74.7 deg (ss_hot) | | met |
| Offset-loop phase margin | at least 60 deg | 72.9 deg | 71.4 deg (ff_cold) | | met |
| Start-up, 2 mV at the input | at most 200 us | 46.5 us | 65.4 us (ss_cold) | | met |
| Start-up, 12 mismatch samples at each slow corner | at most 200 us | | 181.8 us (ss_cold sample 12) | | met |
| Output offset, 80 mismatch samples at the slow corner, 1.6 V | within 50 mV | | -6.1 to +3.0 mV, 80 samples | | met |

The leaves' own rows and the macro's row on its flat extraction, from the same CI run:

| Cell | Size (um) | Row | Limit | tt, ss_hot and ff_cold, extracted | State |
|---|---|---|---|---|---|
| kadlim_stage | 44.6 x 41.5 | stage pole, loaded by the next stage | at least 30 MHz | 34.1 MHz worst (ss_hot) | met |
| kadlim_rect_input | 7.6 x 12.1 | isum rise at 100 mV DC | 125 to 170 nA | 144.5 to 148.0 nA | met |
| kadlim_ota | 93.8 x 65.3 | transconductance near balance | 0.3 to 0.6 uS | 0.361 to 0.488 uS | met |
| kadlim_ocl | 226.2 x 199.2 | feedback-pair transconductance | 5.5 to 9 uS | 6.28 to 7.62 uS | met |
| kadlim_bias | 89.6 x 74.0 | tail-sink copy against iref/2 | within 10% | -6.74 to -2.70% | met |
| kadlim_rssi | 55.5 x 38.0 | RSSI rise from 6 to 12 uA of isum | 270 to 420 mV | 300.6 to 385.4 mV | met |
| kadlim_slice | 26.2 x 9.2 | rising less falling edge delay | within 2.5 ns | 0.89 to 2.09 ns | met |
| kadlim_top | 505.1 x 265.5 | upper -3 dB edge on the flat extraction | at least 8 MHz | 8.20 MHz worst (ss_hot) | met |

On the macro's flat extraction the gain reads 60.6 to 70.1 dB and the zero-input output offset -0.78 to +0.19 mV on nominal devices. The extraction holds no capacitor from a stage-6 or stage-7 net onto stage 1's inputs or folding nodes (`make routes`, doc/routes.md). The crossings of the ranges are in `doc/crossings.md` (`make crossings`), the runs with 15 mV at the input in `doc/recorded-runs.md` (`make recorded`) and the model's sweep to the noise floor in `doc/rssi-sweep.md` (`make rssi-sweep`). The datasheet's curves (`doc/gain.png`, `doc/rssi.png`, `doc/limited.png`, `doc/startup.png`) are drawn outside CI by `make plots` (`doc/plots.py`). These three records and the curves were made on the circuits before the split offset loop, the shared common-mode line, kadlim_slice and the drawn leaves, and have not been rerun. Open items, with their reasons, are listed in `signoff/pending`. The design notes in `doc/notes/` record each design failure met so far, and `doc/design_review.rst` keeps the reviews' findings with their state.

![Drawn macro](doc/kadlim_top.png)

## Use

Simulate the chain at typical and print every figure:

    make sim

Run the tests and the sign-off:

    make test

Compare the macro's routes with the chain's estimates, outside CI (writes doc/routes.md):

    make routes

`make test` runs the pytest suite of the measurement package, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Requirements

- `signoff`, the project's sign-off tool. It runs the testbenches at every corner, holds each figure to the specification's limits and plants the faults listed in the configuration. Its own documentation is `signoff help`.
- ngspice 45, OpenVAF, Magic, Netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT` (sky130A, with sky130_fd_pr and sky130_fd_sc_hd). `make layout` builds every drawn cell and the macro from the Magic scripts `layout/kadlim_*.tcl`, which share `layout/common.tcl`, and writes the macro's LEF and its LVS schematic.
- Python 3.11 with NumPy and pytest (`requirements.txt`), and GNU make. `make sim` and `make test` install NumPy and pytest when they are missing, and `.ci/run` installs the rest. `make plots` also installs matplotlib, which CI does not use.

## Blocks

| Block | Files | Ports |
|---|---|---|
| Gain stage, with CMFB and output rectifier | `spice/kadlim_stage.spice`, `layout/kadlim_stage.tcl` | vdd vss inp inn outp outn foldp foldn isum vcm vbn vbnc vbpc senseref vbp |
| Full-wave rectifier, drawn inside the stage | `spice/kadlim_rect.spice` | vdd vss inp inn vref isum vbn vbnc |
| Input rectifier, 0.87 of the tail | `spice/kadlim_rect_input.spice`, `layout/kadlim_rect_input.tcl` | vdd vss inp inn vref isum vbn vbnc |
| Offset-loop OTA with its input low-pass, beside stage 7 | `spice/kadlim_ota.spice`, `layout/kadlim_ota.tcl` | vdd vss senp senn ctrl vcm vbo vbn |
| Offset-loop integrator, feedback pair and standing-current return, beside stage 1 | `spice/kadlim_ocl.spice`, `layout/kadlim_ocl.tcl` | vdd vss ctrl foldp foldn vcm vbn |
| Demodulator interface, two comparators into the inverter pair | `spice/kadlim_slice.spice`, `layout/kadlim_slice.tcl` | vlogic vss outp outn dinp dinn vbn |
| Bias, common-mode reference and the shared sense line | `spice/kadlim_bias.spice`, `layout/kadlim_bias.tcl` | vdd vss iref vbn vbnc vbpc vcm vbo senseref vbp |
| RSSI load and buffer | `spice/kadlim_rssi.spice`, `layout/kadlim_rssi.tcl` | vdd vss isum rssi vbn vbnc |
| Chain with its route estimates, included by the testbenches; the macro | `spice/kadlim_top.spice`, `layout/kadlim_top.tcl` | vdd vss vlogic inp inn outp outn dinp dinn rssi vcm iref |
| Behavioural model of the chain, Verilog-A | `model/*.va`, `model/kadlim_model.spice` | vdd vss inp inn outp outn rssi vcm |

iref is 2 uA at 27 C and proportional to absolute temperature. The testbenches source it from vdd, drive the input through 10 kOhm per side referred to vcm, and load kadlim_slice with a sky130_fd_sc_hd inverter pair on its own supply, whose power is reported apart (`load_power_uw`). The slice runs from vlogic, the inverters' rail, which each testbench feeds from its own source at the corner's logic supply (`{vlogic}`: 1.8 V at tt, 1.6 V at ss_cold and ff_hot, 1.98 V at ss_hot and ff_cold). Its current counts in Kadlim's power at vlogic.

## Testbenches

| Testbench | What it runs | Figures |
|---|---|---|
| `benches/limit.sp` | 1 mV peak at 4.092 MHz, three 3 us runs with the integrator preset to the tone-on balance, the last 2 us of the third measured | vpp_mv, duty_pct, power_uw, duty_residual_pct, cm_shift_mv, and the inverter outputs' logic_rail_pct, logic_duty_pct and logic_skew_ns |
| `benches/ac.sp` | .ac of the whole chain, offset loop closed | gain_db, f_low_khz, f_high_mhz |
| `benches/rssi.sp` | seven levels from 0.316 mV to 316 mV, 5 us each at a step of at most 2 ns, averaged over whole cycles from 3 us | conformity_db, conformity_ext_db, slope_mv_per_db, intercept_dbv |
| `benches/offset.sp` | zero input, operating point, 1 us of transient, averaged over its second half; fails on a transient operating point | vout_mv |
| `benches/noise.sp` | .noise at 4.092 MHz, input-referred | vn_nv |
| `benches/cmfb.sp` | loop gain of stage 4's CMFB (Blackman impedance method at the folding-source gates) | pm_deg |
| `benches/ocl.sp` | loop gain of the offset loop (Blackman impedance method at the integrator) | pm_deg |
| `benches/startup.sp` | 10 us supply ramp, 2 mV DC at the input, 250 us at a step of at most 50 ns, Gear integration | settle_us |
| `benches/slice.sp` | kadlim_slice alone with its bias, DC sweep of the differential input in 0.2 mV steps, two inverters on its outputs; fails on a transient operating point | trip_mv, swing_pct |
| `model` (command) | `python3 -m kadlim.model bench`: block runs in `model/decks/`, model parameters, then the model and the transistor chain (`model/decks/chain_rssi.sp`, one run a level) at the RSSI bench's six levels, at tt | rssi_err_db, rect_law_error_na |

Each drawn cell has a configuration of its own, `signoff/CELL.toml` of kind analog, with its DRC, LVS, extraction and one row from a short bench of its own (`benches/stage.sp`, `benches/*_block.sp`). `signoff/kadlim_top.toml` signs off the macro flat, with its LEF, and runs `benches/ac.sp` and `benches/offset.sp` on its flat extraction.

The faults that signoff plants are listed as `[[fault]]` entries in `signoff/kadlim.toml`, `signoff/kadlim_stage.toml` and `signoff/kadlim_ota.toml`, with their patches in `tests/cases/faults/`.

Figures that ngspice's `meas` cannot make come from `python3 -m kadlim.post`, run by signoff after each deck. The `kadlim` package and its tests are in `kadlim/` and `tests/`.
