# Input rectifier steps too far over the top decade

In the first cut the RSSI step from 100 mV to 316 mV was 24.2 mV at ss_cold, against 16 to 17.6 mV for each decade below it, so the stretch row to 316 mV read 2.34 dB there.

## Cause

Above 100 mV every stage is limited, so the whole top step comes from the input rectifier, which sees the unlimited input. A stage decade is about one stage rectifier going from rest to the limited swing. The input rectifier rose by more than that between 100 mV and 316 mV.

The redesigned stage, with its larger limited swing, brought the ratio of the top step to a stage decade down to 1.05 to 1.19 over the corners. The remaining excess was largest at the cold corners.

## Fix

The chain input has its own cell, kadlim_rect_input, with the same pair and reference devices as kadlim_rect and 0.87 of its tail current (1.3 uA). The step then scales with the tail, and the law keeps its shape.

| Corner | Top step / stage decade, one rectifier design | With kadlim_rect_input | Stretch row, dB |
|---|---|---|---|
| tt | 1.10 | 1.01 | 0.67 to 0.27 |
| ss_cold | 1.16 | 1.05 | 0.91 to 0.30 |
| ss_hot | 1.05 | 0.98 | 0.28 to 0.12 |
| ff_cold | 1.19 | 1.08 | 1.31 to 0.75 |
| ff_hot | 1.13 | 1.05 | 0.89 to 0.49 |

Figures come from `signoff sim signoff/kadlim.toml rssi` on the schematic at the five corners, with nominal devices. The stage decade is the mean of the steps from 1 mV to 31.6 mV.
