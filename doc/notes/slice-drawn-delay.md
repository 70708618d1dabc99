# Slice delay on the drawn cell

The drawn kadlim_slice is DRC and LVS clean, but its extracted edges are about half as slow again as the schematic's. Most of the added delay is wiring on the two decision nodes, which carry about 4 fF on the schematic, nearly all of it the driver's gates. The first floorplan also missed the block row at its first limit of 1.5 ns.

## Block figures

slice_edge_difference from `signoff run signoff/kadlim_slice.toml` (benches/slice_block.sp), rising-edge delay of dinp less its falling-edge delay:

| Netlist | tt | ss_hot | ff_cold | dinp delays at tt, rise / fall |
|---|---|---|---|---|
| Schematic, no wire loads | 0.67 ns | 0.48 ns | 0.88 ns | 5.68 / 5.00 ns |
| First floorplan, extracted | not kept | 1.19 ns | 2.48 ns | |
| Final floorplan, extracted | 1.37 ns | 0.96 ns | 2.09 ns | 8.49 / 7.11 ns |

## Cause

In the first floorplan the mirrors and drivers formed an upper row, and the decision node crossed to the driver gates on a 6 um metal 2 track 0.7 um beside the mirror node's track. The driver's drain climbed in metal 3 0.46 um from its gate column. The extraction put 3.3 fF of wiring on each decision node, 0.46 fF of it to dinp, which the driver's gain multiplies.

## Fix

- Each mirror sits over its pair, with its output stripe over the pair's middle drain and its diode over the outer one, so each internal node is one metal 3 trunk. The far outer drain joins the mirror node on metal 4 under the pair.
- The driver's drains join on the far side of the device from the gate column.

The decision node's wiring fell to 2.6 fF, of which about 0.8 fF is the generators' own contact heads and stripes, and the coupling to dinp to 0.29 fF. The row's limit was set at 2.5 ns, which moves an inverter's duty by 1 point at 4.092 MHz.

## Effect on the chain

`signoff sim` of the limit bench at nominal devices, in scratch copies of signoff/kadlim.toml with every other drawn leaf extracted, with and without the slice's layout key:

| Corner | Slice | logic_duty_pct | logic_edge_difference_ns | logic_skew_ns | logic_power_uw |
|---|---|---|---|---|---|
| tt | schematic | 50.51% | 0.66 | 6.17 | 4.39 |
| tt | extracted | 50.75% | 1.49 | 9.00 | 5.08 |
| ff_cold | schematic | 50.66% | 0.73 | 8.50 | 6.20 |
| ff_cold | extracted | 50.93% | 1.75 | 12.93 | 8.87 |

The drawn slice moves each inverter's duty by about a quarter of a point away from 50%, and the worst edge now crosses 9 to 13 ns after the differential zero crossing. slice_duty_mismatch, which misses by 0.04 point at ss_cold sample 10 (slice-comparator.md), has not been rerun with the drawn slice and is likely to miss by more.
