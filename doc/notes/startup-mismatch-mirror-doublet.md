# Start-up over mismatch with the mirror doublet

With the shared common-mode line and the split offset loop together, `signoff run signoff/kadlim.toml` missed startup_mismatch at ss_cold sample 12: 216.9 us against 200. Each change alone had met it (146.8 us with the shared line and the old loop, 173.4 us with the split loop and the old stage).

## Cause

The OTA's 9.8 pF mirror capacitor holds the mirror half's pole at a few kHz, which keeps its lag out of the loop. It also leaves a slow closed-loop root near 10 kHz that carries about a fifth of the error left after the fast settling. Sample 12 has one of the larger die offsets, so its slew and that slow tail together took it past the limit.

## Fix

Half the mirror capacitor (4.9 pF, still split between vdd and vss) and a quarter more tail current (Xt W=9.55, about 100 nA at tt), so the tail is shorter and the slew faster.

`signoff sim signoff/kadlim.toml startup` (its rows' corners and samples) and `ac ocl --samples 0` at the five corners, on copies of the merged chain with the drawn stage extracted and the other blocks as schematics:

| Mirror capacitor | Tail | Worst of 24 samples | Nominal, worst corner | f_high, ss_hot | Offset-loop phase margin, worst |
|---|---|---|---|---|---|
| 9.8 pF | 80 nA | 216.9 us (sample 12, ss_cold) | 96.8 us | 8.76 MHz | 76.2 deg |
| 6.9 pF | 80 nA | 205.4 us | 85.6 us | 8.76 MHz | 72.7 deg |
| 4.9 pF | 80 nA | 196.9 us | 76.4 us | 8.76 MHz | 69.4 deg |
| 2.9 pF | 80 nA | 198.9 us | 65.7 us | not run | not run |
| 4.9 pF | 100 nA | 180.2 us | 67.9 us | 8.69 MHz | 69.0 deg |

The last line is kept. The margin to 200 us is 10%, and a longer mismatch run at ss_cold would show the tail of the spread that 12 fixed samples do not; it has not been run.
