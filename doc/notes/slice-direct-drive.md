# Comparator driving inv_1 directly

The first comparator of kadlim_slice drove the inverter input straight from its decision node. Both inverters then lost high time at every corner. With the input pair at W=4 L=1 and a W=1 L=0.5 mirror, each inverter was high 1.4 to 1.5 points less than the differential output at tt and 1.7 to 2.0 points less at ss_cold, against a row window of 3 points.

## Cause

A five-transistor comparator with an nfet pair swings from its tail node, about 0.2 V, to vlogic. inv_1 switches at 0.67 to 0.89 V, so the rising decision travels about 0.6 V to the threshold and the falling one about 1.0 V, both at I_tail/C, about 150 mV/ns. The falling edge arrives 1.7 to 1.9 ns later, and inv_1's own threshold, 0.1 V under half the supply, adds to it. Smaller input and mirror devices (W=1 L=1, W=0.5 L=0.5) cut the difference to 0.3 to 0.6 ns, but the loss stayed near 0.8 point at tt.

## Fix

A small CMOS driver (nfet W=0.42, pfet_01v8 W=2, L=0.15) follows the decision node, with its threshold near the middle of the decision swing. Its output reaches inv_1 in a fraction of a nanosecond, so inv_1's threshold no longer counts, and the sense of the comparator inputs is swapped to keep each logic output's sense.

Figures come from `signoff sim signoff/kadlim.toml limit --corner tt,ss_cold --samples 0` on the schematic with the stage extracted, and from a scratch deck that drives kadlim_slice, kadlim_bias and two inv_1 with stage 7's recorded outputs from such a run.
