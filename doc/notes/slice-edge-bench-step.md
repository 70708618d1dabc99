# Time step of the slice edge bench

benches/slice_block.sp drives kadlim_slice with a piecewise-linear differential step. Once the schematic's ideal wire loads (Cwp, Cwn) were removed, every corner of the schematic run stopped at 120 ns, the start of the falling edge, with "Timestep too small; trouble with node en#branch".

## Cause

The failure follows the transient's step and nothing else we tried. In a copy of the tt run deck, a step of 0.02 ns fails, while 0.01, 0.025 and 0.03 ns run, and so does 0.02 ns with a maximum step of 0.05 ns. Gear integration and 10 kOhm in series with each input source both still fail at 0.02 ns. With the 1 fF loads in place the same deck ran.

## Fix

The bench runs at a step of 0.01 ns. Its figures agree within 2 ps with those at 0.025 and 0.03 ns.

Figures come from scratch copies of the run deck of `signoff sim signoff/kadlim_slice.toml edge --corner tt --schematic`.
