# Port stubs of kadlim_slice

Every port of kadlim_slice leaves on a metal 3 stub at the cell edge, for the macro to route to. outp, outn and vbn leave on the left edge, towards the last gain stage, and dinp and dinn on the right edge. dinp's driver sits at the left end of the cell, so its stub crosses the whole cell above the trunks, 24 um of metal 3.

The first routing of outp, outn and vbn was DRC and LVS clean but missed the block row at ff_cold, with an edge difference of 2.80 ns against the limit of 2.5 ns.

## Cause

Between the p-side pair and the left edge, metal 3 is filled by the mirror node trunk, the decision node's driver column and the dinp spine. The first routing took the three nets under them in metal 2, between the decision node's metal 2 run and the outn bar. It raised the extracted capacitance of the p decision node from 2.66 to 3.24 fF, with 0.55 fF to vbn, 0.43 fF to outn and 0.23 fF to outp, where the cell had 0.01, 0.17 and 0.13 fF. It also coupled vbn to dinp by 0.40 fF. The decision node is the slowest node of the slice, and in these runs each femtofarad on it added about 0.7 ns to the edge difference at ff_cold. The dinp stub alone moved the row by only 0.1 ns.

## Fix

- outp and outn are carried past the pair's outer drain on metal 2 and then run on metal 4, below the driver column and the dinp spine. vbn leaves from the tail's lower gate contact and runs on metal 4 along the vss rail.
- The three nets climb to their stubs in a column added beyond the old left edge. Its vias must keep 0.3 um of metal 3 from the dinp spine, which left too little room inside the old edge. The cell is 0.305 um wider, and both rails are extended to the new edge.

slice_edge_difference in ns, extracted:

| Layout | tt | ss_hot | ff_cold |
|---|---|---|---|
| Before the ports | 1.37 | 0.96 | 2.09 |
| First routing, metal 2 | 1.81 | 1.30 | 2.80 |
| dinp stub only | 1.42 | 1.00 | 2.19 |
| Final | 1.42 | 0.99 | 2.18 |

The remaining cost is the dinp stub. The final routing leaves 0.15 fF between dinp and outn, where outn's metal 4 passes under the end of the dinp spine, and 0.02 fF between dinp and outp.

Figures come from `signoff run signoff/kadlim_slice.toml` on scratch builds of each variant.
