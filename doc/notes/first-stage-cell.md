# A first stage of its own for the noise budget

The noise row holds at 40 nV/rtHz, but the plan's budget for the amplifier alone is 36 nV/rtHz at ss_hot. Stage 1 sets the chain's noise (noise-by-contributor.md), and every stage is today the same drawn kadlim_stage. The way to the budget that we found is a first stage with a cell of its own, kadlim_stage_first. It was tried on the schematic and is not built, because it needs a second drawn cell.

## The cell

kadlim_stage_first has the ports, CMFB and rectifier of kadlim_stage, and differs in two ways:

- The input pair is three times wider (W=120, L=0.5, 60 um2 of gate each). Only the source drives this input, so the extra capacitance costs no bandwidth. gm/Id rises to 20.6 at ss_hot, about 85% of its weak-inversion limit, and the pair's flicker noise falls to a third.
- Every device of the folded branch runs at 10/9 of the chain stage's current with its width scaled (tail 30 fingers of 2 um, folding sources and cascodes W=26.67, loads W=6.67, resistors scaled down by 9/10). Current densities, gain and output common mode stay those of the chain stage. It costs 2.35 uA, or 4.2 uW at tt.

## Results

`signoff sim signoff/kadlim.toml noise --samples 0`, both with the shared common-mode line and the half CMFB tail:

| Stage 1 | Stages 2 to 7 | Row at ss_hot | Row at tt |
|---|---|---|---|
| kadlim_stage, schematic | schematic | 39.61 nV/rtHz | |
| kadlim_stage_first, schematic | schematic | 35.93 nV/rtHz | 31.30 nV/rtHz |
| kadlim_stage_first, schematic | extracted | 35.97 nV/rtHz | 31.28 nV/rtHz |
| kadlim_stage, extracted | extracted | 39.95 nV/rtHz | 34.71 nV/rtHz |

The last line is the built design. The extracted stage 1 read 0.35 nV/rtHz above its schematic before the shared line, so a drawn kadlim_stage_first is expected near 36.3 nV/rtHz, which is still over the budget. Cutting the offset loop's sinks and return sources to a quarter of their noise would take about another 0.7 nV/rtHz off, from their share in the contributor table.

With kadlim_stage_first the larger gm1 makes the offset loop's feedback a smaller input. f_low at ss_hot fell from 118.6 to 104.1 kHz and nominal start-up at ss_cold rose from 41.1 to 48.4 us on the schematic.

## To build it

- Turn layout/kadlim_stage.tcl into a procedure over its size table and draw both cells. The input row becomes three times longer (12 fingers of 10 um) and the tail takes 30 fingers.
- Give kadlim_stage_first its layout in signoff/kadlim.toml and a cell in signoff/kadlim_stage.toml, with its own stage pole row.
- Check its ad, as, pd and ps against the drawn fingers, because the scaled values were set by hand.
