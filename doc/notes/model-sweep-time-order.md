# Model sweep stopped on a repeated time point

The first `signoff sim sweeps/kadlim_rssi_sweep.toml rssi_sweep --corner tt` stopped at the eleventh noisy level with "noise_11.dat, line 107691: time does not increase".

## Cause

With the seeded noise source the transient breaks its step at every 5 ns sample, and ngspice wrote two rows with the same time at one breakpoint. The table reader refuses a scale that does not increase, so the level had no value.

## Fix

The model deck runs `linearize v(rssi)` before `wrdata`, which writes each level on the 1 ns output grid. The reader's check stays as it was. The next sweep ran through all levels.
