# Upper edge with the logic supply at 1.6 V

The logic supply may sit anywhere from 1.6 to 1.98 V at any vdd, so slow devices at 85 C with vdd and vlogic both at 1.6 V is a corner of the passband row. The locked ss_hot corner pairs it with vlogic at 1.98 V. The row `f_high_low_logic` in signoff/kadlim.toml holds ac.f_high_mhz to 8 MHz there. With every leaf extracted it reads 7.99 MHz, and it stands in signoff/pending.

| Condition (ss_hot devices, vdd 1.6 V) | f_high |
|---|---|
| vlogic 1.98 V, locked corner | 8.25 MHz |
| vlogic 1.6 V | 7.99 MHz |
| vlogic 1.6 V, slice schematic | 8.09 MHz |
| vlogic 1.6 V, slice schematic with its inputs tied to vcm (no slice load) | 8.75 MHz |

Each figure is from `signoff sim signoff/kadlim.toml ac --corner ss_hot --samples 0`, with `--at vlogic=1.6` where it applies. The two schematic rows were run in scratch copies with the slice's layout key removed.

## Cause

The slice is the heaviest load on stage 7. It costs 0.5 MHz of the upper edge at vlogic 1.98 V and 0.76 MHz at 1.6 V. In the ac testbench both comparators rest at balance, so each input device on the decision side works as a Miller capacitance whose gain is the comparator's own.

At vlogic 1.6 V each decision node rests at vlogic less the mirror's source-gate voltage, 0.58 V. The input pair's gates sit at 1.094 V and its tail at 0.385 V, so the pair has 0.2 V from drain to source and sits at the edge of triode, where its gate-drain capacitance is large. The comparator's gain from outp - outn to the decision node is 35 at 100 kHz and 20 at 8 MHz there. At vlogic 1.98 V the decision nodes rest at 0.95 to 0.98 V and the pair is saturated.

## Attempts

Each attempt changed spice/kadlim_slice.spice and layout/kadlim_slice.tcl in a scratch copy. Each drawn slice was DRC and LVS clean (`signoff run signoff/kadlim_slice.toml --only drc,lvs`) and was simulated extracted in the chain with every other leaf extracted. The upper edge comes from `signoff sim signoff/kadlim.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --at vlogic=1.6,1.98`, the edge difference from `signoff sim signoff/kadlim_slice.toml edge`, and the duty over mismatch from `limit --corner ss_cold --samples 16`. Attempt 2 and sample 11 of attempt 3 were also read from single limit samples, rerun in ngspice with the slice's extracted subcircuit swapped into the sample's folder. That script is not kept.

| Attempt | f_high at ss_hot, vlogic 1.6 V | Other corners | Listed misses and slice rows | Result |
|---|---|---|---|---|
| Unchanged | 7.99 MHz | 8.41 MHz at ss_cold, 8.25 MHz at ss_hot with vlogic 1.98 V | inverter duty over mismatch 53.51% (3 of 16 ss_cold samples outside), edge difference 1.37, 0.96 and 2.09 ns (tt, ss_hot, ff_cold), worst edge 14.1 ns after the zero crossing | |
| 1. Mirror as pfet_01v8_lvt, W=0.5 L=1 | 8.17 MHz | 8.06 MHz at ss_cold | inverter duty over mismatch 54.04%, edge difference 2.76 ns at ff_cold (row limit 2.5 ns), worst edge 15.0 ns after the zero crossing | left out |
| 2. As 1, driver pull-up W=3 | 8.06 MHz | not run | samples 11 and 8 at ss_cold read 54.20% and 46.17%, edge difference 2.19 ns at ff_cold | left out |
| 3. Tail W=4, 2 uA at tt | 8.39 MHz | 8.03 MHz at ss_cold, 8.09 MHz at ss_hot with vlogic 1.98 V | inverter duty over mismatch 46.35% (1 of 32 outside), edge difference 0.31, 0.12 and 0.55 ns, worst edge 8.6 ns, power 339.73 uW | left out |

- Attempt 1 restores the pair's headroom, as the decision nodes rest at 0.95 to 0.97 V. The low-threshold device's threshold mismatch is 10.9 mV um against 5.86 mV um for pfet_01v8, so the slice's offset grows. The edge-delay difference also grows, which fits a slower release of the mirror on the decision node's falling edge, though no run isolates that.
- Attempt 3 lowers the comparator's gain at balance to 6.8 by driving the pair deeper into triode, which cuts the Miller load at vlogic 1.6 V. It halves the slice's own spread of duty over mismatch (sigma of the added duty 0.33 against 0.63 points at ss_cold). But the upper edge now turns on the tail current. W=3 reads 7.97 MHz, and W=4 with the attempt-1 mirror reads 7.57 MHz, so the bias line's 10% spread could move it under the limit. The margin at ss_cold and at the locked ss_hot corner also falls to under 1.2%. Its one inverter duty outside the row, 46.35% at ss_cold sample 11, lies 0.65 point past the limit against 0.51 before. That is the die whose own duty misses at 46.57%.
- A sweep of the pair and mirror sizes, with the tail unchanged and the slice on its schematic, showed the same exchange. Every size that lifted the edge by more than 0.1 MHz raised the larger side's trip sigma over 16 samples at ss_cold from 10 mV to between 12 and 21 mV (`slice --corner tt,ss_cold --samples 16`). A pair of W=0.84 read 8.18 MHz on the schematic but 7.94 MHz when drawn in 0.42 um fingers.

## Fix, not made

The slice's load on stage 7 depends on the comparator's rest state, and every sizing moves the worst corner instead of removing the load. A fix must keep the pair's drains off the decision node, for example with a cascode on each input device or a low-gain preamplifier before each comparator, so that the input capacitance no longer carries the comparator's gain. That is a change to the slice's architecture. It needs a review before it is built, so the row stays in signoff/pending with 7.99 MHz.
