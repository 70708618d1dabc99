# Block benches and the bias cell

The first run of signoff/kadlim_rect_input.toml took the bias lines from the schematic of kadlim_bias, listed as a cell with an empty layout. DRC and LVS passed, but the block's own row failed with "kadlim_bias has no layout yet; met on the schematic".

## Cause

A row is judged on extracted netlists only. A cell of the configuration without a layout keeps every row that simulates it open, even when it is not the block under test.

## Fix

The block benches of kadlim_rect_input and kadlim_ota build the bias lines they need (vbn, vbnc, vcm and vbo) from a copy of the kadlim_bias branches, device for device, in the deck itself. The figures are the same as with the bias schematic (148.02, 143.19 and 147.27 nA at tt, ss_hot and ff_cold for the input rectifier). The copy must follow spice/kadlim_bias.spice when that file changes.

Figures come from `signoff sim signoff/kadlim_rect_input.toml rect --schematic` at the three corners, with each bias source.
