# Port stubs of kadlim_ota

The macro reaches every signal port of kadlim_ota on the cell's left edge, through a 0.4 um metal 3 stub. Only vbo and vbn could run straight out from their gate contacts. No straight metal 3 path leads from the resistors, the cascodes or the ctrl track to the left edge.

## Cause

- The mgate spine runs in metal 3 at x = 1.0 um from the follower up through the whole mirror column (y = 16.8 to 47.7 um), so no stub can cross the column between those heights.
- Below the column, the four metal 3 tracks between the transistor column and the resistor column, and the low-pass capacitors, close every path from the right.
- The x_left spine of the mirror column starts at y = 26.13 um, and the follower strap, the cascode straps and the mirror-gate bar fill metal 2 in the band.

## Fix

We brought vcm, ctrl, senp and senn over on metal 2 to via stacks at x = 0.2 um, left of the mgate spine, and started their stubs there.

- vcm runs through the band between its cascode gates and the follower.
- ctrl, senp and senn cross the foot of the mirror column. senp and senn cross the bottom dummy row, whose gate and stripes are on vdd, and ctrl crosses the row above it, 0.31 um under the x_left spine.
- senp and senn run 0.2 um above their stubs. This clears lown's metal 2 run (y = 21.31 um) and the resistors' end contacts.

senn's end of the resistor pair is at the far right of the resistor column, so its feed is 49.6 um of metal 2 against 17.7 um for senp. The stubs themselves are equal (12.0 um). The extracted wiring is 4.11 fF on senp and 7.06 fF on senn, up from 0.52 fF each. Taking senp and senn from the two inner resistor ends, and lowp and lown from the outer ones, would give both about 33 um of metal 2 and about the same capacitance. This was not done, because it moves the low-pass routes.

| Port | Edge | y (um) | Stub (um) | Metal 2 feed (um) |
|---|---|---|---|---|
| vbo | left | -4.94 | 2.3 | none |
| vbn | left | 15.95 | 14.2 | none |
| vcm | left | 17.95 | 12.0 | 9.0 |
| senp | left | 21.62 | 12.0 | 17.7 |
| senn | left | 23.62 | 12.0 | 49.6 |
| ctrl | left | 25.62 | 12.0 | 12.0 |

The cell keeps its size, from (-11.76, -11.35) to (82.02, 53.96) um. Figures come from `signoff run signoff/kadlim_ota.toml` on the built layout.
