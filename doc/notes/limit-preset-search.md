# Integrator preset search of the limit testbench

The limit testbench measures the swing and duty cycle at the offset loop's tone-on balance. It presets the integrator, runs 12 us of tone, reads the integrator drift between four-period averages from 8 us on, and moves the preset until the drift vanishes. Four runs are made, and the post script reports the duty change still due from the last drift (the limit_balance row).

## What we met

- At ss_hot with nominal devices and the previous OTA, the drift hardly answered the preset, the Newton step from the first two runs landed about 20 mV low, the chain saturated and the search never recovered (scratch runs of the previous design, not repeated here).
- With the follower OTA, the first version of the search read 45.98% at ss_hot while the free-running loop settles at 49.73% within 8 us. The preset steps had run away from the balance.
- Holding the integrator at a preset 2 mV from its natural point made Newton fail at ss_cold, so the run fell back to a transient operating point and was rejected. With the hold closed at the natural point, 8 of the 32 mismatch samples still fell back, although the closed loop converged in each of them.

## Cause

- The deck held and read ctrl against ground. The integrator's other plate is vcm, which sits behind about 400 kOhm and settles over tens of microseconds after tone-on, so its motion was read as integrator drift. The drift that the OTA causes is that of ctrl against vcm.
- Newton steps were unbounded, so one bad slope estimate could throw the preset into saturation, where the drift no longer depends on it.
- With ctrl held, the operating point is that of the open loop, a high-gain chain that each sample's offset pushes towards saturation, and Newton does not always reach it.

## Fix

- The integrator voltage (ctrl against vcm) is held, read and reported.
- The hold stays open through the operating point, so every run starts from the closed-loop point, which converges wherever the offset testbench does. The hold closes at 1 ns on the natural integrator voltage, steps to the preset by 10 ns and opens at 20 ns. All 32 mismatch samples then have a true operating point.
- Run 2 steps 2 mV towards the balance. Later runs take a secant step clamped to 2 mV until the drift changes sign, and false position inside the bracket after that.

`signoff sim` of the limit testbench on the schematic, nominal devices:

| Corner | Duty, % | Duty residual, % | Swing, mV pp | Output common mode against vcm, mV |
|---|---|---|---|---|
| tt | 48.42 | 0.0001 | 541.8 | -4.9 |
| ss_cold | 48.86 | 0.0001 | 479.2 | -13.6 |
| ss_hot | 49.72 | 0.0001 | 667.1 | -16.6 |
| ff_cold | 47.79 | 0.0002 | 399.8 | +3.5 |
| ff_hot | 48.16 | 0.0001 | 598.5 | +4.9 |

The free-running check is a scratch deck made from the same run folder, with the hold released at the natural operating point and 40 us of tone.

## Three short runs

The four 12 us runs took 4 to 7 minutes a run and were about three quarters of the whole CI time. Their time steps were set by the 1 ns step limit alone (4,042 points for 4 us in a scratch deck made from the run folder), and the duty settles within 0.5 us of the release, so the runs can be far shorter. The deck now makes three runs of 4 us at a 2 ns step limit. Each reads its drift between four-period averages from 2 us on, and the figures are taken over the last 3 us of the third run.

`signoff sim signoff/kadlim.toml limit --corner tt` on the extracted stage, nominal devices, otherwise idle machine:

| Runs | Step limit | Wall time | Duty, % | Swing, mV pp | Duty residual, % |
|---|---|---|---|---|---|
| four of 12 us | 1 ns | 4 min 40 s | 48.629 | 553.96 | -0.0004 |
| three of 4 us | 1 ns | 2 min 0 s | 48.629 | 553.76 | -0.0004 |
| three of 4 us | 2 ns | 58 s | 48.630 | 554.63 | 0.00006 |

At 1 ns the three short runs still took 43% of the old time, so the step limit was raised too. The swing moves by 0.16% because the peaks are sampled more coarsely.
