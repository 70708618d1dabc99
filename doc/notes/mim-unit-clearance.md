# MIM units, their clearance and their joins

The first DRC run of kadlim_rssi failed on the via stack that took the load node from metal 2 up to the filter capacitor's top plate. KLayout reported capm.2b (1.2 um from a bottom plate to other metal 3) once, and Magic reported capm.11 (1.34 um from the MIM layer to unrelated metal 3) six times.

## Cause

The stack stood on the load track 0.5 um above the capacitor. Its metal 3 pad is not part of the bottom plate, so both decks treat it as unrelated metal 3. A via from the top plate's metal 4 straight down is not possible either, because inside the plate it would land on the bottom plate.

The MIM generator also draws the bottom plate's via 3 and a metal 4 strip along the right edge of every unit. Top plates of two units side by side therefore cannot be joined by metal 4 straight across. The generator's own arrays (nx, ny) join plates only along y.

## Fix

- In kadlim_rssi the top plate is reached on metal 4 from a stack on the copy drain, inside the diode row and about 4 um from the capacitor.
- In kadlim_bias every stack keeps at least 1.5 um from the plates. The top plates of one net are joined by a metal 4 bus that runs above or below their row, outside the plates, with a short drop into each. Bottom plates on vss are joined by metal 3 bridges across the 2 um gap between the rows.

Figures come from `signoff run signoff/kadlim_rssi.toml` and `signoff run signoff/kadlim_bias.toml`.
