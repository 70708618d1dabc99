# Duty cycle over mismatch

The limit_duty_mismatch row holds the duty cycle within 47 to 53% over 16 mismatch samples at tt and 16 at ss_cold. With the follower OTA every sample now reaches a true operating point, and 26 of the 32 meet the row.

| Corner | Nominal, % | Samples, mean, % | Sigma, % | Range, % | Outside 47 to 53% |
|---|---|---|---|---|---|
| tt | 48.42 | 48.34 | 1.38 | 46.27 to 50.36 | 3 |
| ss_cold | 48.86 | 48.71 | 1.69 | 46.10 to 51.47 | 3 |

## Cause

- The tone-on balance is set by the OTA. Its mirror error e now has about 2.5% sigma, which alone would give about 0.6% sigma of duty.
- The OTA's input offset (about 5 mV sigma over 30 instances, see offset-loop-slew-and-duty.md) counts as well, because the limited output has finite edges. The systematic -7.1 mV at tt moves the duty by -1.6 points, so the chain turns about 0.2 points of duty into each millivolt of OTA offset, and 5 mV sigma gives about 1.1 points.
- The systematic part shifts the whole distribution low at tt and ss_cold. It comes from the mirror node sitting above ctrl (see offset-ota-headroom.md).

## Attempts

- Input devices at L=4 in place of L=2 cut the systematic offset at tt from -7.1 mV to -4.0 mV and double the gate area, but the extra gate load on the last stage put f_high at ss_hot at 8.53 MHz against 8.874 MHz, so it was not kept.

## Next

- Give the feedback pair's reference gate and the integrator's other plate a level that tracks the mirror node, from a replica of the mirror and its follower, so that both sides of the OTA run at the same drain voltage. That removes the systematic part, about 1.6 points at tt.
- Larger input units reduce the random part, once the extracted stage shows how much pole margin the last stage has.

Figures come from `signoff sim signoff/kadlim.toml limit` on the schematic (37 runs, nominal and mismatch). The L=4 figure is `signoff sim` of the ac testbench on a copy.

## With the drawn stage

The OTA input devices were then taken to L=4, since the extracted stage left the upper edge at ss_hot at 10.15 MHz. The edge fell to 9.76 MHz and the nominal duty rose by only 0.1 to 0.2 points (48.40% to 48.63% at tt, 47.77% to 47.85% at ff_cold). `signoff run` on the extracted stage then gives 46.01 to 51.45% at tt (sigma 1.44%) and 45.80 to 52.99% at ss_cold (sigma 1.90%), 6 of 32 outside. The row stays pending after three recorded attempts: the first cut's mirror (42.8 to 54.9% at tt), the long follower mirror (46.10 to 51.47%, 6 outside), and the longer input devices (6 outside).

## With the split loop

The split loop's five-transistor OTA (systematic offset -0.49 to +0.08 mV, random 1.7 mV sigma, see offset-ota-budget.md) puts the nominal duty at 49.78% (ff_cold) to 49.98% (ss_hot) at the five corners. Over mismatch the row reads 48.83 to 51.97% at tt (sigma 0.76%) and 48.51 to 52.64% at ss_cold (sigma 0.99%), all 32 samples inside 47 to 53%. The spread is still about twice what the OTA's offset alone gives at 0.2 points a millivolt, and ss_cold sample 8 sits 0.36 points from the limit. Figures are `signoff sim signoff/kadlim.toml limit` with the drawn stage extracted: `--samples 0` at the five corners and `--samples 16` at tt and ss_cold.
