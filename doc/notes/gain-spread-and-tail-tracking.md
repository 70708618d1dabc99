# Gain spread over the corners and the degenerated tail

The first cut's chain gain ran from 58.2 dB (ff_cold) to 77.4 dB (ss_hot). With the load current raised to 6.5 uA for the folding-source rule (see folding-sources-below-tail.md), every load we tried spread the gain further, and the stage now takes its tail from a degenerated sink that follows the resistor corner in part.

## Cause

The stage gain is A = gm1 (1/gm4 + Rs). gm1 is near constant under the PTAT reference, so the spread comes from the load and the resistor:

- A load in strong inversion puts the spread into gm1/gm4, which goes as 1/sqrt(mu) and rises at the slow and hot corners.
- A load in weak or moderate inversion at 1.5 times the input-device current holds gm1/gm4 near 1.1 at every corner, but then gm1 Rs carries about two thirds of the gain. res_high_po runs from 0.82 (ff_cold) to 1.17 (ss_hot) of nominal with its corner and temperature coefficient, and gm1 itself rose by 16% from -40 C to 85 C, so the gain spread grew.

## Attempts

Scratch decks of the whole chain, made from a signoff run folder, on the schematic:

| Load | Rs | Tail | Chain gain, lowest to highest | f_high at ss_hot |
|---|---|---|---|---|
| W=2 L=4, strong inversion | 4.5 kOhm | plain mirror, 9 fingers | 58.9 dB (ff_cold) to 82.8 dB (ss_hot) | 4.95 MHz |
| W=2 L=2 | 9 kOhm | plain mirror | 53.4 dB (ff_cold) to 75.6 dB (ss_hot) | 8.90 MHz |
| 4 x W=2 L=2, moderate inversion | 18 kOhm | plain mirror | 57.8 dB (ff_cold) to 81.3 dB (ss_hot) | 5.71 MHz |
| 10 x W=2 L=1, near weak inversion | 20 kOhm | plain mirror | 56.9 dB (ff_cold) to 80.9 dB (ss_hot) | 6.11 MHz |
| 4 x W=2 L=2 | 18 kOhm | 27 fingers over 5 kOhm | 66.9 dB (ff_cold) to 77.0 dB (ss_hot) | 5.78 MHz |
| 4 x W=2 L=2 | 14.4 kOhm | 27 fingers over 5 kOhm | 58.2 dB (ff_cold) to 68.0 dB (ss_hot) | 9.50 MHz |

## Fix

The tail sink is 27 fingers of the W=2 L=2 unit at a third of the reference density, over 5 kOhm of res_high_po. The gate voltage difference to the vbn diode falls across the resistor, so the tail current falls when the resistor is high and gm1 Rs moves much less. The load is four W=2 L=2 fingers in moderate inversion with 15 kOhm on each side. `signoff sim` of the ac bench on the schematic then gives 59.7 dB (ff_cold) to 69.7 dB (ss_hot), with f_high of 8.99 MHz at ss_hot.

## Still open

- The tail follows the resistor only in part, because the gate voltage difference is not a pure thermal voltage in moderate inversion. ff_cold sits 0.3 dB under 60 dB.
- The wider load's gate capacitance is about 83 fF, most of it to its own source, and the next stage's input adds 76 fF, so the stage output carries well over the 55 fF budget. The stage pole estimated from the IF loss of the ac runs is about 28 MHz at tt and 23.5 MHz at ss_hot, before any extracted capacitance.
- The input-noise figure at ss_hot rose from 37.0 to 39.5 nV/rtHz, against 40, because the folding sources' gm now exceeds gm1.
