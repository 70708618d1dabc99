# Gain peaking from the offset loop

With a 27 pF integrator the chain gain peaked 2.4 dB near 350 kHz, and the upper -3 dB edge fell to 5.4 MHz against 8 MHz.

## Cause

The loop gain, measured by the Blackman method at the integrator, kept losing phase above its 175 kHz crossover (-149 degrees at 700 kHz). The phase comes from the OTA itself: its mirror and input-pair poles lie near 1 MHz at a few nA. Where |L| is still 0.1 to 0.2 and its phase passes -120 degrees, |1 + L| drops below 1 and the chain response rises.

## Fix

- The integrator grew to 47 pF and the feedback-pair degeneration to 130 kOhm, which moved the crossover to 66 kHz.
- The OTA input pair went from L=20 to L=14 and its mirror from L=4 to L=2, which moved their poles up.

The phase margin is now 86 degrees at tt. The mirror's shorter channel costs matching, which is part of the open large-signal imbalance (see signoff/pending, ocl_imbalance).

Figures come from scratch ngspice decks of the whole chain on the schematic at tt, in the default compatibility mode; the phase margin after the fix is from `signoff sim` on the schematic.
