# Mirror ratios off by a factor of two

Two mirrors came out far from their drawn ratios:

- The CMFB output diode (pfet W=1.54) fed folding sources of W=20, meant as 1:13. The sources carried 4.8 uA where 11 uA was expected.
- The common-mode replica (nfet W=0.57 L=2 at 1 uA) was meant to match the W=2 loads at 3.5 uA. The stage outputs sat 40 mV above vcm.

## Cause

In weak and moderate inversion the current density of pfet_01v8 at W = 1.5 um is 1.8 times that at W = 20 um, and the narrow nfet has its own threshold shift.

## Fix

- Every ratio in a mirror is now made of fingers of one width (`nf`, 2 um a finger), with the ratio set by the finger count.
- The replicas use the loads' width and a longer channel (W=2 L=7). The longer device still sits 20 mV lower in gate voltage, so 20 kOhm is added to each replica's degeneration.

Figures come from scratch ngspice decks of single devices and of the bias with two stages, on the schematic at tt, before the sign-off compatibility mode was adopted (see simulator-compatibility-mode.md).
