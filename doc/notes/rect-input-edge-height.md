# Right edge of kadlim_rect_input

The six signal ports of kadlim_rect_input (inp, inn, vref, isum, vbn, vbnc) leave on the cell's right edge as metal 3 stubs, 2 um apart and at least 1 um from the corners. The edge was 9.13 um tall, and six stubs need at least 12 um.

## Cause

The cell is four small devices between its supply rails, which stood 0.6 um off the guard rings.

## Fix

The vdd rail now stands 1.05 um above the reference device's ring and the vss rail 3.1 um below the tail's rings. The cell grows to 7.55 x 12.08 um. The stubs keep a 2 um pitch from isum's own via stack (y = 0.25 um), so isum runs straight out. inp steps right of isum's metal 3 spine on metal 2 before it turns up to its stack, and the other four drop on metal 2 from their gate bars.

| Port | Edge | y (um) | Stub (um) | Metal 2 feed (um) |
|---|---|---|---|---|
| inp | right | 2.25 | 4.4 | 2.4 |
| isum | right | 0.25 | 5.1 | none |
| inn | right | -1.75 | 4.8 | 0.9 |
| vref | right | -3.75 | 2.6 | 2.9 |
| vbn | right | -5.75 | 2.6 | 0.8 |
| vbnc | right | -7.75 | 5.5 | 2.8 |

The extracted wiring on each port stays under 2.4 fF. The cell runs from (-2.495, -8.80) to (5.055, 3.28) um. Figures come from `signoff run signoff/kadlim_rect_input.toml` on the built layout.
