# Budgets the design misses

The plan's budgets are checked here against the design with the drawn stage. Figures come from `signoff sim` of the chain with the extracted stage at nominal devices unless a line says otherwise.

| Budget | Plan | Now | Note |
|---|---|---|---|
| Stage current, with CMFB and rectifier | 19 uA | 23.04 uA at tt (doc/currents.md) | folded branch 2 x 10.9 uA, CMFB tail 0.46 uA, rectifier 0.65 uA on vdd, and the common-mode replica is shared in the bias |
| Whole IP with iref, 1.8 V, 27 C | 277 uW | 331.4 uW | under the 360 uW row by 8%, and the limit bench over mismatch at tt (375 uW before the shared line) has not been rerun |
| Amplifier noise alone | 32 nV/rtHz at tt, 36 at ss_hot | 34.71 and 39.95 | the noise row holds by 0.05 nV/rtHz at ss_hot, where stage 1 gives over half of the noise power (noise-by-contributor.md); a first stage of its own reached 35.97 with that stage on the schematic (first-stage-cell.md) |
| Folding-source gm | under gm1 | about 117 uS against 106 uS | the headroom at ss_cold leaves no room for a lower gm/Id |
| Output common mode over mismatch | within about 10 mV of vcm | -30.0 to +45.1 mV over 20 samples at each slow corner, nominal +12.0 to +23.9 mV (scratch operating points) | see common-mode-reference-matching.md and shared-common-mode-reference.md |
| Headroom at 1.6 V, ss_cold, at balance | 100 mV across each tail device, 250 mV across the folding source | 79 mV across the tail cascode, 164 mV across the folding source (scratch operating points) | the vbpc generator is sized for ss_hot, where the cascodes had failed |
| Offset-loop range | 15 mV at the input | under 15 mV at ss_cold | the limit testbench with 15 mV of DC finds no balance there (`make recorded`) |

Met now, against the first cut's misses: the chain gain spans 61.3 to 69.6 dB (plan about 60 to 70), the stage pole on the extracted cell is 34.16 MHz at ss_hot (plan 30 MHz), the folding sources carry 1.17 to 1.24 times the tail at nominal and at least 1.06 over 20 samples at ss_cold, the CMFB loop gain is 69 to 288, and the control node slews at 0.74 V/ms or more at the slow corners.
