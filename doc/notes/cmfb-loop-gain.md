# CMFB loop gain

The first cut's CMFB had a DC loop gain of 2.3 at tt and 2.6 at ss_hot, so the output common mode sat tens of millivolts away from vcm.

## Cause

The CMFB pair drove a diode, and the diode's current was mirrored into the folding sources. In weak inversion that loop gain is near I_src R3 / (n UT), a few times at most, and half of the pair's current went to vss unused.

## Fix

The sense node still sits at the midpoint of the split degeneration, so the outputs carry no sense load and the stage gain is unchanged by it. The pair now has an NMOS mirror load and its output drives the folding-source gates directly. The gates' capacitance makes the dominant pole, and the common-mode pole at the outputs lies above the crossover. The replica current (1 uA) is the amplifier's tail.

DC loop gain at 1 kHz and phase margin, from `signoff sim` of the cmfb bench on the schematic:

| Corner | Loop gain | Phase margin | Crossover |
|---|---|---|---|
| tt | 300 | 68.3 deg | 6.89 MHz |
| ss_cold | 316 | 68.4 deg | 5.96 MHz |
| ss_hot | 308 | 64.2 deg | 7.34 MHz |
| ff_cold | 277 | 72.4 deg | 5.80 MHz |
| ff_hot | 100 | 70.4 deg | 7.25 MHz |

At ff_hot the mirror output runs near the top of its range (vgp at 0.90 V), which costs most of the gain there.

The nominal output common mode lies within 18 mV of vcm (scratch deck, stage 4): +7.6 mV at tt, -0.4 mV at ss_cold, -3.1 mV at ss_hot, +13.8 mV at ff_cold and +17.9 mV at ff_hot. The error left is in the replica, whose single long finger does not follow the four load fingers exactly at the fast corners. It has not been run over mismatch yet.
