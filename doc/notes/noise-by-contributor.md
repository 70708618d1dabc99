# Input noise by contributor

Stage 1 sets the chain's noise. Its input pair and folding sources give more than half of the input-referred power at ss_hot, the source resistors a fifth, and stage 2 onwards under a tenth. The offset loop's feedback pair, sinks and return sources inject into stage 1's folding nodes and together give 7%.

## Method

ngspice 45 keeps every noise generator of a `.noise` run in the noise1 plot when the optional points-per-summary argument is given (`noise v(outp,outn) vsp lin 1 4.092meg 4.092meg 1`). A device's total is `onoise.m.<path>.<model>`, with its parts (`.id`, `.1overf`, `.igs`, ...) beside it. The res_high_po sub-resistors appear as `onoise_r.<path>.rbody` and `.rhead`, and the testbench's source resistors as `onoise_rsp` and `onoise_rsn`. We write the plot with `write` in ASCII, divide each output density by the gain (onoise_spectrum over inoise_spectrum) and group the devices by their nets, which also sorts the fingers of the extracted stage. The groups add up to the testbench's total.

## Results at ss_hot, with a replica in every stage

Scratch deck made from the run folder of `signoff sim signoff/kadlim.toml noise --corner ss_hot --samples 0` (extracted stage, other blocks schematic). The noise row reads 39.90 nV/rtHz there, 43.85 nV/rtHz before the source resistors' 18.2 nV/rtHz are removed. Gain 68.79 dB.

| Contributor | nV^2/Hz | Share |
|---|---|---|
| Stage 1 input pair (flicker 80.6) | 619.9 | 32.2% |
| Stage 1 folding sources | 405.8 | 21.1% |
| Source resistors, 20 kOhm at 85 C | 395.6 | 20.6% |
| Stages 2 to 7 (stage 2 alone 130.1) | 145.3 | 7.6% |
| Stage 1 loads (flicker 20.9) | 115.7 | 6.0% |
| Stage 1 degeneration resistors | 102.0 | 5.3% |
| Offset-loop sinks Xm9, Xm11 | 56.9 | 3.0% |
| Offset-loop feedback pair Xm6, Xm7 with Xr1 | 44.8 | 2.3% |
| Offset-loop return sources Xm15, Xm16 | 36.6 | 1.9% |
| Stage 1 cascodes | 0.4 | |
| Tail, CMFB, common-mode reference, rectifiers, bias, RSSI, OTA | under 0.1 | |
| Total | 1923.0 | |

Note that the row removes 331.2 nV^2/Hz for the source resistors while they give 395.6 at 85 C, so 64.3 nV^2/Hz of resistor noise counts against the amplifier. The row at 36 nV/rtHz needs 296 nV^2/Hz less.

The tail, the CMFB and the common-mode reference give only common-mode noise, so they are absent on nominal devices. The sink cascodes of the offset loop and the gate generator of its return sources are absent for the same reason.

## Stage 1 operating point at ss_hot

| Device | Current, each side | gm | gm/Id | Vdsat | Vds |
|---|---|---|---|---|---|
| Input pair | 4.9 uA | 100.6 uS | 20.6 | 58 mV | |
| Folding source | 12.3 uA | 112.6 uS | 9.1 | 180 mV | 287 mV |
| Cascode | 7.4 uA | | | 96 mV | 228 mV |

The input pair sits at about 85% of the weak-inversion limit of gm/Id at 85 C, so a wider pair buys little gm. The folding sources' noise follows gm5/gm1^2, and their gm/Id is set by the headroom they have at ss_cold.

## With the shared common-mode line

The same method on a scratch deck made from the run folder of `signoff sim signoff/kadlim.toml ac cmfb noise --samples 0 --out /work/scratch-stage/p2_main` at ss_hot (all seven stages extracted, shared common-mode line and half CMFB tail). The row reads 39.95 nV/rtHz, 43.90 nV/rtHz before the source resistors are removed, and the groups add up to the same 43.90. Gain 68.59 dB.

| Contributor | nV^2/Hz | Share |
|---|---|---|
| Stage 1 input pair | 619.9 | 32.2% |
| Stage 1 folding sources | 408.2 | 21.2% |
| Source resistors, 20 kOhm at 85 C | 395.6 | 20.5% |
| Stages 2 to 7 (stage 2 alone 131.3) | 146.7 | 7.6% |
| Stage 1 loads | 115.8 | 6.0% |
| Stage 1 degeneration resistors | 102.6 | 5.3% |
| Offset-loop sinks Xm9, Xm11 | 56.9 | 3.0% |
| Offset-loop feedback pair Xm6, Xm7 with Xr1 | 44.8 | 2.3% |
| Offset-loop return sources Xm15, Xm16 | 36.6 | 1.9% |
| Stage 1 cascodes | 0.4 | |
| Tail, CMFB, rectifiers, bias, RSSI, OTA | under 0.01 | |
| Total | 1927.4 | |

The shared line and the half tail add 4.4 nV^2/Hz, most of it in stage 1's folding sources (2.4) and in stages 2 to 7 (1.4), and they give no group of their own. The row at 36 nV/rtHz needs 300 nV^2/Hz less.

## Cuts

The cuts that reach the plan's 36 nV/rtHz all act on stage 1 alone and need a cell of its own, so they are written up in first-stage-cell.md. The folding sources cannot be made longer at fixed current (folding-source-length-noise.md).
