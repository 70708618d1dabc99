# Reaching the OTA's capacitor plates

The first DRC run of kadlim_ota failed on metal 3 near the bottom mirror capacitor. KLayout reported capm.2b_a (1.2 um from a bottom plate to other metal 3) three times, and Magic reported capm.11 (1.34 um from the MIM layer to unrelated metal 3) 25 times, at the same places and along the resistors' ring stub.

## Cause

- The four m3 tracks between the transistor column and the capacitor column ran 0.53 um from the plate.
- lowp dropped from its resistor end to its metal 2 run on an m3 spine that stopped 0.53 um above the plate.
- The resistors' guard ring and the capacitors' bottom plates were tied to vss by m3 stubs painted onto the plates. The part of a stub outside the plate counts as unrelated metal 3 in Magic's deck.

The rule itself is the one met in kadlim_rssi (mim-unit-clearance.md).

## Fix

- The capacitor column starts 1.5 um past the last track.
- lowp drops in metal 1, under lown's metal 2 run.
- Every bottom plate is reached from metal 2 by a via 2 under the generator's via 3 column at the plate's right edge, where the plate's metal 3 reaches 1.7 to 1.8 um past the MIM. No metal 3 is drawn near a plate. The resistors' ring is tied to vss on the bottom mirror capacitor's plate the same way.

Figures come from `signoff run signoff/kadlim_ota.toml --only drc,lvs`.
