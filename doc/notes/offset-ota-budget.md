# Offset loop: OTA offset budget and loop figures

The loop's OTA (kadlim_ota, beside stage 7) is a five-transistor core with an RC low-pass ahead of it, two cascodes on vcm and a follower that closes the mirror. It charges the 84 pF integrator in kadlim_ocl (beside stage 1), which drives the degenerated feedback pair into stage 1's folding nodes. The mirror node carries 9.8 pF, so the mirror half acts only below 4.5 to 7.3 kHz and the loop's crossover sees the direct half alone (see offset-loop-passband-hump.md).

## Offset budget

The budget is a systematic offset under 1 mV and a random one under 2.5 mV sigma, input-referred at the OTA.

| Term | Size | How it is held |
|---|---|---|
| Input pair threshold | most of the 1.7 mV sigma | two W=0.42 L=20 lvt in series a side, 16.8 um2 |
| Mirror ratio error times V_eff/2 | small against the pair | three W=2 L=20 in series a side, 120 um2; V_eff 180 to 270 mV |
| Tail | none | one tail, so its error is common mode |
| Cascodes, follower, low-pass | negligible | cascode error is divided by its gain; the follower and the low-pass are common to both sides, and the low-pass carries no DC current |
| Systematic, mirror node against ctrl | -0.49 to +0.08 mV | cascodes on vcm hold both input drains; the long mirror stack's output resistance |

OTA alone, 30 instances with mismatch and one nominal instance, ctrl held at vcm:

| Corner | Systematic, mV | Mean of 30, mV | Sigma, mV | Tail, nA | Gm at DC, nS | V_eff, mV |
|---|---|---|---|---|---|---|
| tt | -0.23 | -0.15 | 1.72 | 83.1 | 370 | 225 |
| ss_cold | +0.04 | +0.11 | 1.72 | 75.9 | 395 | 192 |
| ss_hot | +0.08 | +0.14 | 1.76 | 86.5 | 318 | 272 |
| ff_cold | -0.47 | -0.38 | 1.68 | 79.0 | 445 | 177 |
| ff_hot | -0.49 | -0.40 | 1.72 | 87.2 | 357 | 244 |

With ctrl 0.15 V above vcm the systematic part lies within -0.32 mV (ff_hot) and +0.35 mV (ss_hot). With ctrl 0.15 V below vcm it lies within -0.66 mV (both fast corners) and -0.12 mV (ss_hot). Both parts are inside the budget at every corner and over the ctrl swing that a die's own offset asks for.

The OTA's response, fitted as a mirror doublet and one pole (fit.mirror_doublet on an .ac of the OTA alone into a held ctrl), has its mirror pole at 5.5 kHz (tt), 4.5 kHz (ss_hot) and 7.3 kHz (ff_cold), a mirror share of 0.52, and its input pole at 5.4, 4.4 and 6.9 MHz. The fit does not converge on the ss_cold and ff_hot responses, which were not pursued, since the model bench runs at typical only.

## Loop figures

| Corner | Crossover, kHz | Phase margin, deg | f_low, kHz | f_high, MHz | Slew at ctrl, V/ms |
|---|---|---|---|---|---|
| tt | 44.6 | 79.0 | 40.6 | 10.61 | 0.99 |
| ss_cold | 38.6 | 78.6 | 34.5 | 9.46 | 0.81 |
| ss_hot | 48.2 | 80.0 | 45.6 | 9.38 | 0.92 |
| ff_cold | 36.8 | 76.3 | 31.2 | 11.72 | 1.05 |
| ff_hot | 45.4 | 78.8 | 41.2 | 11.85 | 1.16 |

Slew is the tail current over the integrator, 84.2 pF at typical, 94.1 pF with the capacitor high at the slow corners and 74.9 pF low at the fast corners (the 170 x 170 um cell's 57.9, 64.7 and 51.5 pF scaled by area).

The range, with a DC offset source in series with the positive input and the loop closed, nominal devices:

| Corner | Held with ctrl low, mV | Held with ctrl high, mV | Residual with ctrl high at 10 / 15 / 17 mV |
|---|---|---|---|
| ss_cold | +15 (residual -0.46 mV), lost at +16 | -15 (+0.46 mV), lost at -16 | 0.26 / 0.46 mV / lost |
| ss_hot | +19 (-0.55 mV), lost at +20 | -19 (17 mV), lost at -20 | 0.41 / 1.14 / 2.95 mV |

At ss_hot with ctrl high the residual grows as the mirror's output stack nears triode (6.3 mV at -18 mV). Up to 15 mV it stays near the budget. The plan's 15 mV of range is held on both sides at both slow corners, with no margin at ss_cold.

## Runs

- OTA alone: scratch decks with the model header of a `signoff sim` run folder, kadlim_bias and kadlim_ota from the worktree, `.option seed=1`.
- Crossover, phase margin: `signoff sim signoff/kadlim.toml ocl --samples 0`, five corners. f_low and f_high: the same for `ac`. Both have the drawn stage extracted and the other blocks as schematics.
- Range: the ocl run deck at ss_cold and ss_hot with the loop probe removed, an offset source added, and a `dc` sweep from 0 to +/-30 mV in 1 mV steps.
