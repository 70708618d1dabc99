# Budgets the first cut misses

The plan's budgets are checked here against the schematic. Figures come from the whole sign-off run on the schematic unless a line says otherwise.

| Budget | Plan | First cut | Note |
|---|---|---|---|
| Stage current, with CMFB and rectifier | 19 uA | about 21 uA at tt (scratch run of bias and two stages) | folded branch 2 x 7.8 uA, CMFB tail 2 uA, replica and CMFB mirror 2 uA, rectifier 1.4 uA |
| Whole IP with iref, 1.8 V, 27 C | 277 uW | 287 uW | still under the 360 uW row |
| Stage gain at ff_cold | at least 8.6 dB | 8.3 dB (58.2 dB over seven) | the gain row holds with 2.2 dB to spare |
| Stage gain at ss_hot | at most 11 dB | 11.05 dB (77.4 dB over seven) | the extra gain costs bandwidth where f_high is tightest |
| Amplifier noise alone | 32 nV/rtHz at tt, 36 at ss_hot | 34.5 and 37.0 | the noise row holds |
| OTA V_eff | at least 100 mV | about 90 mV at tt, 75 mV at ss_cold (scratch run of bias and OTA) | see startup-slow-corners.md |
| Folding source against tail | I_src above I_tail | 7.8 uA against 9 uA | see folding-sources-below-tail.md |

Headroom at 1.6 V, ss_cold, was read from the nominal operating point of the offset bench. vcm sits at 0.90 V there, so the sources of the low-common-mode pairs are low, and the NMOS cascodes under them are left with little: 50 mV under the stage tail, 20 mV under the feedback pair and under the input rectifier. The sinks below keep 0.16 V to 0.2 V. A lower vbnc (diode W=1 L=6 in place of W=0.5 L=8) moved that room to the cascodes, but the sinks then ran near 0.1 V, the tail currents fell and the gain at ff_cold dropped from 58.2 dB to 54.7 dB, so the change was not kept. The folding sources keep 0.25 V.

Not checked yet: the stage pole on the extracted cell, the OTA's input offset sigma, and the headroom at peak swing.
