# Integrator array plates

kadlim_ocl draws its 84 pF integrator as a 7 x 7 array of 29.12 um MIM units from one call of the kit's generator. The first LVS run found the ports ctrl and vcm shorted.

## Cause

The generator joins an array's units along each column only (mim-unit-clearance.md), so the script joins the columns under the array. Both plates leave every column on metal 4 at the array's lower edge, the top plate (ctrl) as a bar in the middle of the column and the bottom plate (vcm) as a strip at its right side, which stands on via 3. The script reads the cell back and tells the two apart by the via 3 under the strips. It compared their x positions as computed floats, so two strips (at -49.13 and -16.95 um from the array's centre) did not match their own via columns, were taken for top plate bars and were joined to the ctrl bus.

## Fix

Positions read back from the cell are rounded to 1 nm before they are compared. The seven bars join on a metal 4 bus under the array and the seven strips on a metal 3 bus between the array and that bus.

Figures come from `signoff extract signoff/kadlim_ocl.toml kadlim_ocl` and from a Magic extraction of the array cell alone in a scratch folder, which gave seven separate column pairs.
