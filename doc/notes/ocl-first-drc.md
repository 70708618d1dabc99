# First DRC run of kadlim_ocl

The first drawn kadlim_ocl was LVS clean and met its row, but failed DRC in three places.

## Cause

- The vcm bus (metal 3) ran 0.6 um under the array, 1.15 um from the capacitor layer, and failed capm.11 and capm.2b_a at each of the seven strip vias. The bus is not part of a bottom plate, so both decks treat it as unrelated metal 3 (mim-unit-clearance.md).
- In the return mirror the diode stripe was tied in metal 1 to the gate contact of one neighbouring finger only. The tie came within 0.1 um of the other neighbour's contact pad (met1.2), although both carry retgate.
- The last feedback-pair cell had a guard ring tap under the vcm gate bar, whose via pads came 0.12 um from the bar (met2.2).

## Fix

- The array stands 1.0 um above the vcm bus, so the bus keeps 1.55 um from the capacitor layer.
- The diode stripe is tied to both neighbouring gate contacts, so the metal 1 is one shape.
- The four pair cells share their guard ring bars, so one tap on the first cell ties them all.

Figures come from `signoff run signoff/kadlim_ocl.toml` on the built layout.
