# Longer folding sources for noise

The folding sources give a fifth of the input noise at ss_hot, so we tried lowering their gm at the same current by making them longer.

## Attempt

Stage 1's folding sources at L=3 instead of L=2, same width, in a scratch deck made from the run folder of `signoff sim signoff/kadlim.toml noise --schematic --corner ss_hot --samples 0` with the shared common-mode line. Their noise fell from 405 to 339 nV^2/Hz and the row from 39.60 to 38.82 nV/rtHz. Their Vdsat rose from 189 mV to 221 mV at ss_hot at balance, against a Vds of 280 mV.

## Cause

The folding sources keep only 20 mV over Vdsat at full swing at ss_cold (folding-cascode-headroom-at-hot.md), and the vbpc generator cannot give them more drop there without taking it from the cascodes at ss_hot. Any lower gm/Id at the same current moves them into triode at ss_cold.

## Fix

None at fixed current in the shared stage. A cut in stage 1 alone, through a wider input pair and 10/9 of the current, costs no headroom. It needs a second drawn cell and is not built (first-stage-cell.md).
