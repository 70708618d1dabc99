# Start-up slowed by the OTA's mirror capacitor

The OTA holds its mirror node's pole at 4.5 to 7.3 kHz with 9.8 pF (see offset-loop-passband-hump.md). With all of it from the mirror node to vss, the start-up row read 152.6 us at tt and up to 180.7 us at the five corners (27.5 to 47.3 us before), and startup_mismatch reached 271.7 us, 2 of 24 samples over 200 us.

## Cause

At power-up the mirror node starts at 0 V and must rise to about 0.65 vdd. Its charge comes through the mirror input stack, and the output stack copies that current into ctrl. The integrator therefore takes Cm x dV_mirror, about 10 pF x 1.2 V, which moves ctrl by about 0.13 V. The loop then slews it back with the tail current, which takes Cm x dV_mirror / I_tail, about 140 us, whatever the integrator size. The waveform at tt shows the chain saturated from 10 us to 145 us before its first crossing.

## Fix

The capacitor is split, 56 x 56 um from the mirror node to vdd and 42 x 42 um to vss, the same 4,900 um2 in all. The supply ramp divides onto the node near its operating point, so little charge is left to pass through the mirror. With a constant supply both halves are the same capacitance to ground, so the ac, ocl, noise, limit and offset testbenches see no change. The pfet mirror's gate-source voltage also follows the supply better.

| Mirror capacitor | Start-up at tt, us |
|---|---|
| 70 x 70 um to vss | 152.6 |
| 70 x 70 um to vdd | 149.0 |
| 56 x 56 um to vdd, 42 x 42 um to vss (kept) | 63.5 |

With the split, the start-up row reads 46.6 us (ff_hot) to 96.3 us (ss_cold) and startup_mismatch 4.2 to 173.4 us over its 24 samples. A residual charge at the slow corners, where the operating point sits at 0.57 vdd, and the doublet's slow tail after the first crossing keep start-up at about twice the phase-one figure.

Figures are `signoff sim signoff/kadlim.toml startup` with the drawn stage extracted and the loop as schematics: the full row before and after the split, the all-to-vdd case at tt alone on a copy of the worktree.
