# Bias copy on the extracted cell at the fast and slow corners

The bias row holds the current of one tail-sink unit (W=2 L=2 under a W=2 L=1 cascode) on vbn and vbnc against half of iref, within 7%. The extracted cell reads the same as the schematic at tt, but moves by 1.5 points at ss_hot and by 2.1 points at ff_cold.

| Corner | Schematic | Extracted |
|---|---|---|
| tt | -4.16% | -4.16% |
| ss_hot | -4.20% | -2.70% |
| ff_cold | -4.60% | -6.74% |

## Cause

The schematic writes the reference diode Xn2, its copy Xn4 and the PMOS master Xp1 as one device of w=4 nf=2. The layout draws each as two islands of one 2 um finger, so they can be interleaved with their copies, and the extraction has two single-finger devices. The kit's models do not give these the same gate voltage. At ff_cold and 1.55 uA, one w=4 nf=2 diode sits at 657.2 mV and two w=2 fingers at 651.7 mV. In the bias bench vbn moves by about 1 mV, which the test sink turns into the shift above.

## Fix

None. The row is met at all three corners, with 0.26 point of margin at ff_cold. Writing Xn2, Xn4 and Xp1 of spice/kadlim_bias.spice as their drawn fingers would bring the schematic to the cell. It is the same shift as the stage's tail sink in drawn-fingers-gain.md.

Figures come from `signoff run signoff/kadlim_bias.toml`, `signoff sim` of the bias bench at ss_hot and ff_cold on both netlists, and a scratch ngspice deck of the single diodes at ff_cold.
