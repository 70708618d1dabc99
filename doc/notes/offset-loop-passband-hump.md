# Passband hump from the split offset loop

The first five-transistor OTA of the split loop had three W=0.42 L=20 lvt devices in series a side, a two-device W=0.42 L=20 pfet mirror with a 4 x 4 um follower capacitor and a 1 MOhm input low-pass, and drove a 58 pF integrator. The chain gain rose about 3.5 dB near 250 kHz at ss_hot. The ac testbench reads f_high 3 dB down from the peak, so f_high fell to 1.05 MHz at ss_hot and 4.78 MHz at tt, against 8 MHz. The ocl phase margin (66.7 deg worst) did not show it.

## Cause

The loop crossed over at 71 to 89 kHz, while the OTA alone lagged 22 deg at 100 kHz and 54 deg at 250 kHz at ss_hot. At 250 kHz |L| was still 0.36 and its phase -148 deg, so |1 + L| fell to 0.72 and the closed loop lifted the passband by 1/|1 + L|. Both halves of the OTA were slow:

- the input pair, 25 um2 of gate at 30 nA, has a transit frequency of a few hundred kHz;
- the low-pass corner sat near 1 MHz, with about 180 fF a side from the pair's gate, Xcp and the resistor body;
- the mirror half lagged more again, through its long stack inside the follower loop.

The rest of the loop (feedback pair and seven stages) adds only 5 deg at 250 kHz and 9 deg at 500 kHz.

The room is small. The loop-free passband at ss_hot already falls 2.4 dB from its peak to 8 MHz, so |1 + L| must stay above about 0.94 there. For an integrator loop with an extra lag of phi, |1 + L| never falls below cos(phi), so the extra lag must stay under about 20 deg out to five or ten times the crossover.

## Fix

The OTA's mirror node is held slow on purpose, so that the mirror half leaves the loop a decade below the crossover:

- The follower capacitor grew from 4 x 4 um to 4,900 um2 (9.8 pF, split between vdd and vss, see offset-mirror-cap-startup.md), which puts the mirror node's pole at 4.5 to 7.3 kHz. Above it only the direct half drives ctrl, with half the DC transconductance and none of the mirror's or the follower's lag. At DC both halves act as before, so the offset and the full slew current are unchanged. The doublet this leaves in the loop (pole at fm, zero near 2 fm) sits where |L| is 20 or more.
- Half the transconductance lowers the crossover at the same slew, so the mirror's speed no longer matters. The mirror became three W=2 L=20 in series a side (120 um2), which brings the OTA's random offset to 1.7 mV sigma and also mends the output headroom at ss_hot.
- The input pair became two W=0.42 L=20 in series a side (16.8 um2), for less channel delay in the direct half.
- The low-pass went from 1 MOhm to 600 kOhm.
- The tail went from about 60 to 80 nA and the integrator from 58 to 84 pF (205 x 205 um), which holds 0.8 V/ms at ss_cold with the crossover at 37 to 48 kHz.

| Figure | Before, ss_hot / tt | After, ss_hot / tt | After, worst of five corners |
|---|---|---|---|
| f_high, MHz | 1.05 / 4.78 | 9.38 / 10.61 | 9.38 (ss_hot) |
| Peak above the IF gain, dB | 3.49 / 2.88 | 1.30 / 1.12 | |
| f_low, kHz | 107.2 / 99.9 | 45.6 / 40.6 | 45.6 (ss_hot) |
| ocl phase margin, deg | 66.7 / 71.1 | 80.0 / 79.0 | 76.3 (ff_cold) |
| Loop crossover, kHz | 97.0 / 90.2 | 48.2 / 44.6 | 36.8 to 48.2 |
| Least abs(1 + L) | 0.72 / 0.77 | 0.935 / 0.944 | 0.935 (ss_hot, 398 kHz) |

"Before" is the phase-one netlist, "after" the final one. Both are `signoff sim signoff/kadlim.toml ac` and `ocl` with `--samples 0` at the five corners (the "before" ac at ss_hot and tt only), with the drawn stage extracted and the other blocks as schematics. The least |1 + L| is read from the ocl runs' loop.dat on their own frequency points.

## Attempts

- A lead zero in the integrator (10 to 20 kOhm of res_high_po in series with Xc1, zero at 120 to 400 kHz) was evaluated by scaling the measured loop gain by (1 + jf/fz). Above the zero |L| stops falling while the old OTA passed -180 deg near 1 MHz, so the dip moved to 600 to 900 kHz. The best at ss_hot was 0.81 (fz = 475 kHz), and with the final OTA every zero made the worst case worse, because the chain's own lag near 4 MHz then meets a larger |L|. It was not built.
- A short lvt pair, W=1.3 L=10 (13 um2): the lag was fine, but its mismatch gave 2.8 to 4.0 mV sigma (OTA alone, 30 instances) and -2.9 mV systematic at ff_cold.
- A W=1.26 L=20 pair with 1 or 2 MOhm of source degeneration: the resistors are bypassed through the gate capacitance, so the gain rose again above 500 kHz while the lag at 250 kHz stayed near 30 deg (see offset-ota-cascode-headroom.md for the short wide pair).
- A 1 x 1 or 2 x 2 um follower capacitor took lag out of the mirror half, but the follower loop then peaked 1.4 to 1.9 times near 1 to 2 MHz.
- A 300 kOhm low-pass: f_high at ss_hot 9.18 MHz against 9.44 MHz with 600 kOhm (same OTA, before the feedback pair went lvt), because the heavier load on stage 7 cost more than the phase won. 1 MOhm gave 9.42 MHz with more lag.
- Lowering the crossover alone with the old OTA would have needed about a fifth of it for |1 + L| of 0.94, that is five times the integrator (slew 0.17 V/ms) or five times V_eff (mirror term near 9 mV sigma).

The OTA-alone responses are scratch decks with the model header of `signoff sim` run folders, the OTA and kadlim_bias from the worktree, nominal devices, ctrl held at vcm. The lead-zero figures are a calculation on the ocl runs' loop.dat, not a simulation.
