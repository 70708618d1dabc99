# No operating point in mismatch samples at ss_cold

In the offset row, ngspice falls back to a transient operating point in 45 of the 80 mismatch samples at ss_cold (29 at -40 C, 16 at 85 C). The offset bench rejects those runs, as it must, so the row has no value. The 35 samples that converge lie within -23 to +19 mV.

## Cause

Not settled yet. The facts so far:

- The nominal ss_cold point converges (+1.0 mV).
- A single stage with mismatch converges in every sample tried, with about 2 mV sigma of input offset, well inside the loop's range of about 12 mV at ss_cold.
- With the integrator node forced to vcm, so that the loop is open, the op still fails in a failing sample. The saturated high-gain chain, not the loop, defeats Newton.
- Raising itl1, gminsteps or srcsteps, `rshunt`, a larger gmin, nodesets on the stage outputs, and a DC sweep of the supply as continuation were tried on one failing sample. None converged.

## Fix

Open, and listed in signoff/pending. The next step is to find which node leaves Newton's range in a failing sample.
