# Duty over mismatch with every leaf drawn

`limit_duty_mismatch` was met over its 32 samples with the stage alone drawn (47.60 to 52.29%). With every leaf extracted it misses in one sample: ss_cold sample 11 reads 46.62%, and the same die reads 47.24% at tt. The other 31 samples lie within 47.24 to 51.32%, and the nominal duty is 49.58 to 49.82% at the five corners.

## Cause

- The samples are new dies. The extracted bias, OTA and integrator carry more devices than their schematics (the mirrors are drawn finger by finger), so every device after them in the netlist takes another mismatch draw. The spread is the same as before (sigma about 1.2 points at ss_cold), but sample 11 is now a die with a large plateau error.
- In that die the limited output of stage 7 sits at +222.5 mV and -192.7 mV (the 5th and 95th percentiles of the third limit run at ss_cold). The offset loop holds the output's average at the OTA's own offset, here +1.9 mV, so the duty becomes (192.7 + 1.9) / 415.2 = 46.9%, as measured. The OTA's offset is not the cause.
- A stage in limiting steers its whole tail to one side, so the light side's load carries the folding source less the tail, about 0.2 of the tail. A folding-source mismatch of 1% is then 5 to 6% of that load's current, and the plateau asymmetry follows the folding sources about six times magnified. A hand estimate from the folding devices' area and inversion level gives about 14 mV of plateau asymmetry sigma, so a 30 mV die is about a two-sigma case. No run isolates the folding sources' share.

## Attempts

- Centring the nominal duty: the nominal figures already lie within 0.5 point of 50%, so moving them cannot bring a 3.4-point die inside.
- Reducing the integrator from 84 to 72 pF (for start-up, doc/notes/startup-integrator-drawn.md) leaves the balance untouched, as expected: the duty at balance is a DC property.
- A loop that balances the slice's decision instead of the analog average would cancel plateau asymmetry, but it has no DC balance with no tone, so the offset row and the operating point would fail. Not built.

## Fix, not made

The asymmetry falls with a larger folding-source to tail ratio or with larger folding devices. A ratio of 1.5, as the plan first set, halves the magnification but costs about 19 uA over the seven stages, 34 uW, which the power row cannot take. Larger folding devices cost headroom at ss. Either is a change of the drawn stage, so the row stays in signoff/pending.
