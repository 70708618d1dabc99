# Folding sources below the tail current

The plan asks for each folding source to carry more than the whole tail current, so that neither load cuts off at full limiting. The first cut does not meet that rule. Each folding source carries 7.8 uA at balance against a 9 uA tail.

## Cause

The noise row needs gm1 near 100 uS, which sets the tail at 9 uA (4.5 uA a side in weak inversion). Folding sources of 9.5 uA or more would add about 3.5 uA a stage, 25 uA over seven stages and about 44 uW, which takes the power at tt from 287 uW to about 331 uW against 360 uW. We kept the lower current for the first cut.

## Effect

Worked by hand and not yet simulated node by node: at full limiting the input device on one side takes the whole tail, starves its folding node and leaves that side's load without current, so that output falls towards the load's threshold and is not held by a low impedance. The limit runs show no harm so far. The duty cycle at the tone-on balance is 49.5% to 50.4% at all five corners, and the swing is 610 mV to 1015 mV peak to peak.

## Fix

Open. The choice is to be made again with the corner and mismatch work, either by raising the folding sources and taking the power, or by keeping them and showing recovery and duty over mismatch.
