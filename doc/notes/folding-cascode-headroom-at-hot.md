# Folding cascodes in triode at ss_hot

At ss_hot the folding cascodes (Xm7, Xm8, W=4 L=0.5) ran in triode even at balance. The output sat at 1.07 V and the folding node at 1.24 V, so each cascode had 165 mV against a Vdsat of 196 mV. The chain's upper edge at ss_hot was 8.87 MHz.

## Cause

- The vbpc generator had no room at 1.6 V. Its triode top device (W=0.42 L=5) dropped 0.46 V at ss_hot and its diode needed 1.05 V, which left vbpc at 0.09 V with the NMOS sink under it at 84 mV. The folding node then sat at vbpc plus the cascode's own gate-source voltage, and the folding sources kept 364 mV where they need about 190 mV.
- The output common mode rises with temperature, because the PTAT load current flows through 39 kOhm of degeneration, and it is highest at ss_hot.
- The narrow cascode needed a large Vdsat at 6.5 uA to 12 uA.

## Fix

- The cascodes are W=24 L=0.5, which brings Vdsat at ss_hot down to 95 mV at balance.
- The generator's top device is W=0.84 L=2.75 and its diode W=1 L=0.5, so the generator regulates at every corner (its sink keeps 189 mV or more). The folding sources then drop 281 mV at ss_hot and 164 mV at ss_cold.
- The loads keep their W/L and four fingers at L=1.5 (W=6), which cuts their gate area on each output from 16 um2 to 9 um2.

The generator's drop rises with temperature, because its triode device carries a PTAT current and loses mobility, so the folding sources get their least room at the cold corners. We sized it for ss_hot, where the cascodes are tight. At ss_cold the folding sources still keep their Vdsat at full swing.

## Results

Headroom at full swing, from a scratch deck (bias and three stages on the schematic, stage 1 driven 60 mV apart, stage 2 read), Vds minus Vdsat on the side that carries the whole folding-source current:

| Corner | Cascode | Folding source | Differential swing |
|---|---|---|---|
| tt | 409 mV | 41 mV | 250 mV |
| ss_cold | 336 mV | 20 mV | 214 mV |
| ss_hot | 15 mV | 61 mV | 305 mV |
| ff_cold | 787 mV | 17 mV | 191 mV |
| ff_hot | 504 mV | 55 mV | 275 mV |

At balance the cascode keeps 141 mV over Vdsat at ss_hot (was -30 mV). Over 20 mismatch samples at ss_hot and at ss_cold (operating points, seeds 1 to 20, scratch deck) none of the 240 cascodes of stages 2 to 7 is in triode, and the worst keeps 66 mV at ss_hot.

`signoff sim` of the ac bench on the schematic:

| Corner | Gain | f_low | f_high |
|---|---|---|---|
| tt | 66.11 dB | 66.9 kHz | 11.57 MHz |
| ss_cold | 65.81 dB | 48.1 kHz | 10.38 MHz |
| ss_hot | 70.47 dB | 63.8 kHz | 10.21 MHz |
| ff_cold | 59.30 dB | 56.0 kHz | 12.79 MHz |
| ff_hot | 64.78 dB | 73.1 kHz | 12.90 MHz |

## Attempts

From scratch decks on the schematic, f_high at ss_hot:

- Loads at L=1.5 alone: 9.30 MHz. At L=1 with four fingers of W=1 it was 9.22 MHz, and with two fingers of W=2 it was 9.60 MHz, but the L=1 loads raised the output common mode by 20 mV to 27 mV.
- Cascodes at W=12 with the old generator: 7.90 MHz. The collapsed generator holds vbpc, so the lower gate-source voltage pulled the folding node down and the cascodes went deeper into triode.
- Cascodes at W=16 and W=24 over a grid of generator sizes (top device W=0.42 or 0.84, L=2 to 5, diode W=0.42 to 2): every regulating generator gives the folding sources about 1.7 times more drop at ss_hot than at ss_cold, so full-swing headroom at ss_hot and at ss_cold cannot both reach the plan's 150 mV and 250 mV. W=24 with L=2.75 puts both positive.

## Still open

- The folding sources have 164 mV at ss_cold at balance, under the plan's 250 mV (was 233 mV). They stay in saturation at full swing, with 20 mV to spare.
- The chain gain spans 59.3 dB (ff_cold) to 70.5 dB (ss_hot), because the cascodes no longer lose gain at ss_hot.
