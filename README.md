# Kadlim

Kadlim is a limiting amplifier with a received-signal-strength indicator (RSSI) for the 4.092 MHz low-IF path of a low-power receiver, on SKY130 1.8 V devices. Seven identical folded-cascode stages turn a sub-millivolt IF into a hard-limited signal for the demodulator, eight full-wave rectifiers sum into the RSSI, and a slow offset-cancellation loop closes around the chain. Each stage has a source-degenerated diode load, so its gain is A = gm1 (1/gm4 + Rs) and the same gain needs far less input gm than a plain diode load (Design of the 96.5 uW Limiting Amplifier Using a Low-Power Technique, section II.2). The whole IP, with its reference current, draws 287 uW at 1.8 V.

```
            10k                                                                 inverter pair
 inp_src --/\/\--+--> [stage 1] -> [stage 2] -> ... -> [stage 7] --+--> outp/outn --> (sky130_fd_sc_hd)
 inn_src --/\/\--+       ^  |          |                   |       |
                 |       |  | isum     | isum              | isum  |
            [rect 0]     |  v          v                   v       |
                 | isum  +--------- [kadlim_ocl] <-----------------+
                 +-------------------> [kadlim_rssi] --> rssi
 iref (PTAT) --> [kadlim_bias] --> vbn vbnc vbpc vcm vbo (to every block)
```

## Results

Every figure below comes from the schematic (SPICE netlists with junction areas and estimated wire loads, no layout yet), simulated by `signoff run signoff/kadlim.toml` at the five locked corners in a clean clone. The worst corner is the one nearest its limit.

| Figure | Limit | tt | Worst corner | State | Run |
|---|---|---|---|---|---|
| Gain, input to last stage | at least 56 dB | 69.5 dB | 58.2 dB (ff_cold) | met | signoff run, schematic |
| Lower -3 dB edge | at most 200 kHz | 69.8 kHz | 97.1 kHz (ss_hot) | met | signoff run, schematic |
| Upper -3 dB edge | at least 8 MHz | 10.1 MHz | 8.19 MHz (ss_hot) | met | signoff run, schematic |
| Limited swing, 1 mV peak in | at least 300 mV pp | 854 mV | 610 mV (ff_cold) | met | signoff run, schematic |
| Duty cycle, at the offset loop's tone-on balance | 47 to 53% | 49.6% | 50.9% (ss_cold) | met | signoff run, schematic |
| Duty change still due at that balance (project row) | within 1% | 0.14% | -0.41% (ss_cold) | met | signoff run, schematic |
| RSSI conformity, 0.316 to 100 mV | at most 1.5 dB | 0.18 dB | 0.55 dB (ss_hot) | met | signoff run, schematic |
| RSSI slope | reported | 2.44 mV/dB | 1.50 to 3.37 mV/dB | | signoff run, schematic |
| Input noise at 4.092 MHz, sources removed | at most 40 nV/rtHz | 34.5 | 37.0 (ss_hot) | met | signoff run, schematic |
| Power at 1.8 V, 27 C | at most 360 uW | 287 uW | | met | signoff run, schematic |
| CMFB phase margin | at least 60 deg | 88.3 deg | 78.3 deg (ss_hot) | met | signoff run, schematic |
| Offset-loop phase margin | at least 60 deg | 85.9 deg | 83.0 deg (ss_hot) | met | signoff run, schematic |
| Start-up, 2 mV at the input | at most 200 us | 148 us | 270 us (ss_cold) | open | signoff run, schematic |
| Output offset, 80 mismatch samples at ss_cold | within 50 mV | | 37 of 80 samples find no operating point | open | signoff run, schematic |
| Model RSSI against transistors | within 1 dB | | | model not built | none yet |

Open items, with their reasons, are listed in `signoff/pending`. The design notes in `doc/notes/` record each design failure met so far, and `doc/design_review.rst` keeps the plan review's findings with their state.

## Use

Simulate the chain at typical and print every figure:

    make sim

Run the tests and the sign-off:

    make test

`make test` runs the pytest suite of the measurement package, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. It fails unless each verdict is SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Requirements

- `signoff`, the project's sign-off tool. It runs the testbenches at every corner, holds each figure to the specification's limits and plants the faults listed in the configuration. Its own documentation is `signoff help`.
- ngspice 45 and the SKY130 PDK under `$PDK_ROOT` (sky130A, with sky130_fd_pr and sky130_fd_sc_hd).
- Python 3.11 with NumPy and pytest (`requirements.txt`), and GNU make. `.ci/run` installs what is missing.

## Blocks

| Block | File | Ports |
|---|---|---|
| Gain stage, with CMFB and output rectifier | `spice/kadlim_stage.spice` | vdd vss inp inn outp outn foldp foldn isum vcm vbn vbnc vbpc |
| Full-wave rectifier | `spice/kadlim_rect.spice` | vdd vss inp inn vref isum vbn vbnc |
| Offset-cancellation loop | `spice/kadlim_ocl.spice` | vdd vss senp senn foldp foldn vcm vbo vbn vbnc |
| Bias and common-mode reference | `spice/kadlim_bias.spice` | vdd vss iref vbn vbnc vbpc vcm vbo |
| RSSI load and buffer | `spice/kadlim_rssi.spice` | vdd vss isum rssi vbn vbnc |
| Chain, included by the testbenches | `spice/kadlim_top.spice` | vdd vss inp inn outp outn rssi vcm iref |

iref is 2 uA at 27 C and proportional to absolute temperature. The testbenches source it from vdd, drive the input through 10 kOhm per side referred to vcm, and load the last stage with a sky130_fd_sc_hd inverter pair on its own supply, whose power is reported apart (`load_power_uw`).

## Testbenches

| Testbench | What it runs | Figures |
|---|---|---|
| `benches/limit.sp` | 1 mV peak at 4.092 MHz, four 12 us runs with the integrator preset to the tone-on balance, last 8 us measured | vpp_mv, duty_pct, power_uw, duty_residual_pct |
| `benches/ac.sp` | .ac of the whole chain, offset loop closed | gain_db, f_low_khz, f_high_mhz |
| `benches/rssi.sp` | seven levels from 0.316 mV to 316 mV, averaged over whole cycles after 3 us | conformity_db, conformity_ext_db, slope_mv_per_db, intercept_dbv |
| `benches/offset.sp` | zero input, operating point, 2 us of transient; fails on a transient operating point | vout_mv |
| `benches/noise.sp` | .noise at 4.092 MHz, input-referred | vn_nv |
| `benches/cmfb.sp` | loop gain of stage 4's CMFB (Blackman impedance method at the folding-source gates) | pm_deg |
| `benches/ocl.sp` | loop gain of the offset loop (Blackman impedance method at the integrator) | pm_deg |
| `benches/startup.sp` | 10 us supply ramp, 2 mV DC at the input, 400 us at a step of at most 50 ns | settle_us |

Figures that ngspice's `meas` cannot make come from `python3 -m kadlim.post`, run by signoff after each deck. The `kadlim` package and its tests are in `kadlim/` and `tests/`.
