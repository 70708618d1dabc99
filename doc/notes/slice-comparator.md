# Slice comparator

kadlim_slice takes the switching decision for the demodulator's inverter pair. On each side a five-transistor comparator on vlogic decides on outp - outn, and a small CMOS driver turns its decision node into a rail-to-rail edge on the inverter input. The n side is the p side with its inputs swapped, so dinp follows outp and dinn follows outn, and each inv_1 keeps the logic sense it had on the stage-7 output.

| Device | Size | Note |
|---|---|---|
| Input pair | nfet_01v8 W=1 L=1 | small, because each micron of width on the decision node costs about 0.4 ns on both edges |
| Mirror | pfet_01v8 W=0.5 L=1 | the largest share of the offset; a larger one delays the decision node's falling edge |
| Tail | nfet_01v8 W=2 L=2 on vbn | the reference diode's density, 1 uA at tt |
| Driver | nfet W=0.42, pfet_01v8 W=2, L=0.15 | threshold near the middle of the decision swing (0.2 V to vlogic), not biased from vbn |

## Operation

The decision node slews at about I_tail/C, 200 to 250 mV/ns, so each inverter input crosses half of vlogic 4 to 8 ns after the differential zero crossing. That delay is common to both edges. What moves the duty is the difference of the two edges' delays, +0.46 to +0.73 ns at the five corners, which the limit bench prints as logic_edge_difference_ns. The driver's edge reaches inv_1 in a fraction of a nanosecond, so inv_1's own threshold and its mismatch no longer count.

| Corner | vdiff duty | Inverter high, p / n | Edge difference, p / n | logic_skew_ns | Slice current |
|---|---|---|---|---|---|
| tt | 48.63% | 51.57 / 48.91% | +0.63 / +0.73 ns | 6.16 ns | 2.45 uA |
| ss_cold | 49.03% | 51.05 / 49.25% | +0.59 / +0.66 ns | 7.26 ns | 1.47 uA |
| ss_hot | 49.71% | 50.45 / 49.85% | +0.50 / +0.49 ns | 4.99 ns | 2.46 uA |
| ff_cold | 47.84% | 52.36 / 48.06% | +0.73 / +0.70 ns | 8.19 ns | 3.09 uA |
| ff_hot | 48.30% | 51.81 / 48.43% | +0.52 / +0.46 ns | 5.74 ns | 4.88 uA |

Every inverter lies within +0.08 to +0.28 point of the ideal, which is the complement of the vdiff duty for p and the vdiff duty itself for n. The distance from 50% is the chain's own. Both outputs reach their rails at every corner (logic_rail_pct 0). The worst edge crosses 5.0 to 8.2 ns after the zero crossing, beyond the 2.4 ns that the plan set for the replica's placement, so logic_skew_ns is printed and has no row.

At tt the whole IP draws 353.86 uW (power_uw, vdd and vlogic), of which 4.41 uW is the slice. The load inverters draw 0.08 uW, because their inputs no longer dwell near their threshold.

## Trip point, offset and range

The slice bench sweeps outp - outn about vcm and reads each side's trip, the differential input at which its output crosses half of vlogic. On nominal devices the p side trips at -2.15 (tt), -4.32 (ss_cold), -4.69 (ss_hot), -1.20 (ff_cold) and -0.70 mV (ff_hot), and the n side at the mirror image, with a swing of 99.97 to 100% of vlogic along each side's sense. Over 16 samples the trip sigma is 7.4 / 11.8 mV (p / n) at tt and 7.7 / 12.3 mV at ss_cold. At the edge rates of stage 7 (23 to 48 mV/ns) a trip moves the duty by about 0.022 points/mV at tt and 0.028 points/mV at ss_cold.

The trip stays within 1 mV of its value at vcm for input common modes from 0.70 to 1.05 V at ss_cold (vcm 0.947 V), from 0.95 to 1.12 V at ss_hot (vcm 1.078 V) and from 0.45 to beyond 1.50 V at ff_hot. At the zero crossings stage 7's common mode sits 8 to 14 mV above vcm (1.092 V at ss_hot), so the tightest margin is about 30 mV at ss_hot, where the mirror and the input pair run out of drain voltage.

## Over mismatch

At ss_cold the first four samples of the limit bench give inverters p / n of 51.75 / 49.15, 49.63 / 50.91, 51.19 / 48.52 and 53.20 / 47.24%, against vdiff duties of 48.56, 50.33, 48.58 and 47.39%. The slice adds -0.23 to +0.59 point. Sample 4 misses slice_duty_mismatch on the p side, because the chain's own duty leaves only 0.39 point there.

## Upper edge

f_high is 9.08 MHz at ss_hot and 10.23 MHz at tt, with f_low at 110.2 and 111.7 kHz. The ac bench holds both comparators at their balance, where their gain is highest, so this is the heaviest load that the slice puts on stage 7.

## Hazards

- At an exact DC balance the driver sits mid-rail and draws its crowbar current, 9 uA at tt and 110 uA at ff_hot in the slice bench. With a tone the comparators are switched except on the edges. Without a tone the offset loop holds the chain's output near zero, and a die whose trip falls within about a millivolt of that point can draw this current.
- Nothing in the driver may be biased from vbn (doc/notes/slice-starve-coupling.md).

Figures come from the schematic of the slice with the stage extracted: `signoff sim signoff/kadlim.toml limit --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, `limit --corner ss_cold --samples 4`, `ac --corner ss_hot,tt --samples 0`, `slice --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` and `slice --corner tt,ss_cold --samples 16`. The common-mode range comes from a scratch copy of the slice bench with the common mode stepped. The 32 limit mismatch runs were not made.

## Duty over mismatch in the merged chain

In CI (doc/notes/ci-time.md) slice_duty_mismatch reads 46.96% at ss_cold sample 10, 0.04 point under its limit, and the other 31 samples lie inside. In that sample the chain's own duty is 47.60% (limit_duty_mismatch is met), and the slice's comparator offset and edge-delay difference (-1.29 ns there) take another 0.64 point. The row stays in signoff/pending.

Attempts, each on a copy of the merged chain with the drawn stage extracted and the other blocks as schematics:

| Attempt | Change | Result |
|---|---|---|
| 1 | the coupled design biased from a threshold replica (slice-coupled-replica.md) | the inverters' own threshold spread gave about 1.5 points of duty sigma; two of three ss_cold samples missed |
| 2 | comparator mirror W=1 L=2 | less offset, but about 2 ns more edge-delay difference, and one inverter read 53.32% at ff_cold on nominal devices |
| 3a | comparator input pair W=1 L=3 | ss_cold sample 10 reads 46.76%, worse (`signoff sim signoff/kadlim.toml limit --corner ss_cold --samples 16`) |
| 3b | comparator input pair W=2 L=2 | ss_cold sample 10 reads 47.05%, but the pair's gate capacitance peaks the chain and f_high falls to 6.16 MHz at ss_hot (`ac` at ss_hot) |

The chain's duty spread itself leaves little room (47.60% in this sample), so the next step is there: the OTA's remaining offset (1.6 mV sigma) and the stage's, against about 0.2 point of duty a millivolt.
