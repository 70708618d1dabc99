# Threshold replica that does not track inv_1

The demodulator interface biases each inverter input from a self-biased replica of sky130_fd_sc_hd__inv_1 (nfet_01v8 W=0.65 L=0.15, pfet_01v8_hvt W=1 L=0.15). inv_1 itself draws 7.1 uA at mid-rail at tt and 33.6 uA at ff_hot, so the replica must be scaled down about seven times. Two first cuts missed the tracking that the placement by time needs (within about 21 mV at ff_cold):

| Replica, offset against inv_1's DC threshold | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| One device a side, W=0.65 and 1 um, L=1, pfet_01v8_hvt | -134.5 mV | -111.8 mV | -126.9 mV | -131.3 mV | -141.6 mV |
| Two a side, L=0.5 | -103.4 mV | -86.2 mV | -92.1 mV | -106.6 mV | -103.6 mV |
| Four a side of inv_1's sizes, pfet_01v8 in place of _hvt | +54.0 mV | +64.5 mV | +74.3 mV | +38.1 mV | +53.4 mV |
| Six a side, nfet W=0.65, pfet_01v8 W=0.65 | +35.9 mV | +61.4 mV | +54.4 mV | +25.1 mV | +20.6 mV |
| Four a side of inv_1's own devices | +1.5 mV | +6.9 mV | +5.7 mV | +0.1 mV | +5.6 mV |
| Eight a side, two in parallel at each step (adopted) | +1.7 mV | +8.7 mV | +7.0 mV | -0.9 mV | +6.2 mV |

## Cause

inv_1's threshold is set by two 0.15 um devices, with their own threshold roll-off, DIBL and velocity saturation. A long channel has none of these and sits about 100 mV lower. The plain pfet_01v8 has a smaller threshold than the cell's _hvt device, and the gap moves with process and temperature, so no width ratio trims it out over the corners.

The stack of four tracked, but over 16 mismatch samples its own threshold spread with a sigma of 11.4 mV at tt and 12.4 mV at ss_cold, close to that of one inv_1 (13 to 20 mV), although it is common to both sides.

## Fix

The replica is built of inv_1's own devices only, eight in series on each side with two in parallel at each step, gates on the output. Each device stays at L=0.15 in the cell's flavour, which holds the offset under 9 mV at every corner. The current is 1.02 uA at tt and 5.6 uA at ff_hot, and the replica's mismatch sigma falls to 6.1 mV at tt and 6.7 mV at ss_cold.

Figures come from the schematic. The offsets of the first cuts come from a scratch deck (inv_1's DC transfer, threshold where output equals input, and each replica's operating point) run through `signoff sim` at the five corners; those of the adopted replica and all mismatch figures come from `signoff sim signoff/kadlim.toml slice`, with 16 samples at tt and ss_cold for the latter.

The replica was dropped later with the coupling, because the inverters' own mismatch cannot be tracked (doc/notes/slice-coupled-replica.md).
