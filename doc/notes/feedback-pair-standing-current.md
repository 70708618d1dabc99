# Feedback-pair standing current in stage 1

The feedback pair of the offset loop draws about 0.95 uA from each of stage 1's folding nodes at tt (0.70 uA at ss_cold). In the first cut stage 1's CMFB absorbed that current, so stage 1's output common mode sat below vcm.

## Fix

kadlim_ocl now returns the current itself. A replica of one of the pair's cascoded sinks (vbnc over vbn) feeds a pfet_01v8 diode, W=2 L=2, and two copies of it source the same current into foldp and foldn. The copies run at the folding sources' density (about 1 uA a 2 um finger), so they keep the same headroom below vdd. Their mismatch appears as a differential current at the folding nodes, which is small against gm1 times the loop's 15 mV range. The replica branch adds about 1 uA.

## Results

Operating point of the whole chain, nominal devices, scratch deck made from a `signoff sim` run folder:

| Corner | Stage 1 output common mode against vcm, first cut | With the return |
|---|---|---|
| tt | -32.1 mV | -9.3 mV |
| ss_hot | not read | -31.9 mV |

The rest at ss_hot is the stage's own CMFB error. The input-referred noise went from 34.5 to 35.0 nV/rtHz at tt and from 37.0 to 37.4 nV/rtHz at ss_hot (`signoff sim` of the noise bench, schematic).
