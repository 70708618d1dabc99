# Folding sources below the tail current

The plan asks for each folding source to carry more than the whole tail current, so that neither load cuts off at full limiting. The first cut does not meet that rule. Each folding source carries 7.8 uA at balance against a 9 uA tail.

## Cause

The noise row needs gm1 near 100 uS, which sets the tail at 9 uA (4.5 uA a side in weak inversion). Folding sources of 9.5 uA or more would add about 3.5 uA a stage, 25 uA over seven stages and about 44 uW, which takes the power at tt from 287 uW to about 331 uW against 360 uW. We kept the lower current for the first cut.

## Effect

Worked by hand and not yet simulated node by node: at full limiting the input device on one side takes the whole tail, starves its folding node and leaves that side's load without current, so that output falls towards the load's threshold and is not held by a low impedance. The limit runs show no harm so far. The duty cycle at the tone-on balance is 49.5% to 50.4% at all five corners, and the swing is 610 mV to 1015 mV peak to peak.

## Fix

Each folding source is now 12 fingers of W=2 L=2 and carries about 6.5 uA of load current above the input device's share. The power is paid mostly from the CMFB. The old diode-output CMFB with its 2 uA tail and 1 uA output branch became a five-transistor amplifier on a 1 uA tail (see cmfb-loop-gain.md), which saves about 2 uA a stage.

Nominal figures from a scratch deck of the whole chain on the schematic (stage 4):

| Corner | Folding source | Tail | Ratio |
|---|---|---|---|
| tt | 10.92 uA | 8.92 uA | 1.224 |
| ss_cold | 7.94 uA | 6.79 uA | 1.170 |
| ss_hot | 12.32 uA | 9.95 uA | 1.239 |
| ff_cold | 9.01 uA | 7.51 uA | 1.200 |
| ff_hot | 13.82 uA | 11.16 uA | 1.238 |

The supply current at tt is 190.7 uA, 343 uW. The margin over mismatch samples has not been run yet.
