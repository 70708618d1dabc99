# Starved OTA cascodes with a short wide input pair

To cut the input pair's channel delay we tried short, wide lvt inputs (W=8 L=4) in weak inversion with 2 MOhm of res_high_po source degeneration to bring V_eff back. The pair's lag at 250 kHz fell by 14 deg and its random offset was 1.8 mV sigma. Without the cascodes the systematic offset reached -3.5 mV at ff_cold. With the cascodes (gates on vcm) the transconductance fell to 30 nS.

## Cause

The cascodes hold both input drains one cascode gate-source voltage under vcm, about vcm - 0.4 V. A wide lvt device in weak inversion with its gate near vcm has its source only about 0.3 V under vcm, so its drain sat below its source and the pair ran in triode. The degeneration drop moved the sources further up.

## Fix

None in that form. Such a pair needs its cascode gates above vcm, from a bias line the block does not have. The final pair stays long (two W=0.42 L=20 in series a side), whose sources sit about 0.7 V under vcm at tt, so the cascodes leave it several hundred mV of drain voltage.

A later trial degenerated a W=1.26 L=20 pair with 1 to 2 MOhm instead. Its gain rose again above 500 kHz, through the gate capacitance that bypasses the resistors, and it still lagged 30 deg at 250 kHz at ss_hot.

The figures are OTA-alone scratch decks with the model header of `signoff sim` run folders, schematic.
