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

## Margin over mismatch

Over mismatch the margin at ss_cold fell to a few percent. The margin follows vcm (correlation 0.95), because the load current is referred through the pbias mirror (Xn4, Xp1, Xp5) and the common-mode reference, while the tail comes straight from vbn. vcm is about 250 kOhm of degeneration above the replica's gate, so a current error in Xp5 moves vcm by tens of millivolts and every load current with it.

The pbias master (Xn4, Xp1) now has two fingers of the W=2 L=2 unit and carries 2 uA, so every copy keeps its unit density and its current. The offset loop's tail copy (Xp6) reads 1002 nA at tt before and after the change (738 nA against 728 nA at ss_cold, 1173 nA against 1161 nA at ss_hot). The extra microampere costs about 1.8 uW.

Operating points of the whole chain over 20 mismatch samples (seeds 1 to 20, scratch deck on the schematic), folding-source current minus tail current on the worse side of every stage:

| Corner | Nominal | Mean | Sigma per side | Sigma per die | Worst sample | Worst ratio |
|---|---|---|---|---|---|---|
| ss_cold, master at one finger | | 1.13 uA | 0.40 uA | 0.33 uA | 0.24 uA | 1.036 |
| ss_cold | 1.22 uA | 1.18 uA | 0.37 uA | 0.29 uA | 0.42 uA | 1.064 |
| ss_hot | 2.44 uA | 2.39 uA | 0.35 uA | 0.28 uA | 1.64 uA | 1.168 |

The worst sample per seed at ss_cold, 1 to 20: 0.42, 0.76, 0.56, 0.81, 1.22, 0.55, 0.89, 0.78, 0.87, 1.06, 0.85, 1.02, 0.59, 1.00, 1.42, 0.61, 0.78, 1.63, 0.73 and 1.02 uA.

A larger replica (Xn8 and Xm11 at W=4 L=10) did not move the spread (0.24 uA worst, 0.33 uA per die), so Xp5 and the master dominate. Copies at L=4 would match better but do not track the L=2 copies over the corners. With Xn4 at W=4 L=4 the vcm copy carried 1.36 uA at tt and 1.59 times its old current at ss_cold, and with Xp1 at L=4 the offset loop's tail rose from 1002 nA to 1337 nA at tt.
