# Shared guard rings and the CMFB well

Neighbouring devices of one array share a guard ring bar, so that the loads, the tail sink rows and the replica resistors read as one block.

## Cause

- The first shared bars carried contacts from both cells. Magic refused the contacts as overlapping between subcells (236 tiles) and found licon spacing errors where the two contact grids met.
- The n-well painted to bridge the folding sources and the replica load was a bounding box of both cells. It reached down over the CMFB pair's own well, so LVS found ctail shorted to vdd.

## Fix

- On a shared bar only one cell draws contacts (the generator's glc, grc, gtc and gbc set to 0 on the other). The cell bounds are taken from the ring diffusion, which is drawn on every side.
- The bridging n-well covers only the gap between the folding sources and the replica load, at the height of the replica load.

Figures come from Magic's full DRC of the cell in a scratch build and from `signoff extract`.
