# Block benches and the bias cell

The first run of signoff/kadlim_rect_input.toml took the bias lines from the schematic of kadlim_bias, listed as a cell with an empty layout. DRC and LVS passed, but the block's own row failed with "kadlim_bias has no layout yet; met on the schematic".

## Cause

A row is judged on extracted netlists only. A cell of the configuration without a layout keeps every row that simulates it open, even when it is not the block under test.

## Fix

Once kadlim_bias was drawn, each block's configuration lists it with its layout key, and each block bench instances kadlim_bias itself, extracted, driven by the same PTAT reference as the chain benches. The benches first built their bias lines from copies of the bias branches in the deck. Those copies went stale as soon as the bias schematic was rewritten finger by finger, so they were removed.
