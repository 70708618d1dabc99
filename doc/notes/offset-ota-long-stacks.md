# Long OTA stacks that peaked the loop

The OTA's matching improves with gate area, and the kit's longest bin is L=20, so long channels are series stacks. Two stack choices matched well but lifted the chain's passband.

| OTA tried | Random offset, sigma | Result in the chain |
|---|---|---|
| Input pair and mirror each four W=0.42 L=20 in series | 1.5 mV | OTA phase near -22 deg at 100 kHz, ocl phase margin 59.5 deg at ss_hot |
| Mirror of three W=1 L=20 in series, 4 x 4 um follower cap | 1.7 mV | peaking inside the follower loop near 400 kHz; chain gain 7.5 dB above its IF value at ss_hot (76.0 dB), f_high 0.54 MHz |

## Cause

A stack of L=20 devices at 25 to 30 nA has a transit frequency of a few hundred kHz, and its channel delay adds phase well below that. In the input pair the delay lies directly in the loop. In the mirror it also lies inside the follower loop (mirror node, follower, stack gates, stack drain current), which had only a 4 x 4 um capacitor on the mirror node to set its dominant pole. The extra delay took that loop's margin and it peaked.

## Fix

The mirror node now carries 9.8 pF (56 x 56 um to vdd and 42 x 42 um to vss), which puts the follower loop's dominant pole at 4.5 to 7.3 kHz. The follower loop behaves as a one-pole loop and the mirror half leaves the offset loop well below its crossover (see offset-loop-passband-hump.md). A long, wide mirror then costs nothing in the loop. The final mirror is three W=2 L=20 in series a side, and the OTA alone shows no peaking up to 2 MHz at any corner. The input pair is two W=0.42 L=20 in series, because its delay still acts in the direct half.

The offset figures are OTA-alone scratch decks (30 instances, ctrl at vcm) with the model header of `signoff sim` run folders. The chain figures are `signoff sim` of the ocl and ac testbenches with the drawn stage extracted and the loop as schematics.
