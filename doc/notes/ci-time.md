# CI time

The whole `.ci/run` took 36.8 minutes on 8 cores and 244 CPU-minutes before this round, three quarters of it in the limit testbench's 37 runs of four 12 us preset passes. A later machine may have 2 cores, where CI must finish in 120 minutes, so the budget is 150 CPU-minutes with every block drawn.

## Cause

Each limit run took 4 to 7 minutes, and its time steps were set by the 1 ns step limit alone. The duty settles within 0.5 us of the integrator's release, so most of each 12 us pass was spent waiting.

## Fix

The limit testbench makes three 4 us runs at a 2 ns step limit (doc/notes/limit-preset-search.md). One run at tt took 58 s against 4 min 40 s before, with the same figures.

## Measured

`git clone` of the branch into a fresh folder with the shared folder beside it, then `time HOME= bash .ci/run` with CI=true, on this 8-core machine:

| Run | Commit | Wall | CPU (user + sys) | spec group of kadlim | faults of kadlim | Verdict |
|---|---|---|---|---|---|---|
| first | 2d2b9f5 | 12 min 49 s | 97.3 min | 698 s | 47 s | FAIL, slice_duty_mismatch 46.96% at ss_cold sample 10 |
| second | 6862422 | 12 min 36 s | 96.5 min | 678 s | 54 s | OPEN, with slice_duty_mismatch pending; kadlim_stage PASS |
| third | f5cc75f | 12 min 20 s | 94.8 min | 669 s | 45 s | OPEN, with slice_duty_mismatch pending; kadlim_stage PASS |

The CPU time of the last run, 94.8 minutes, is under the 150-minute budget. On 2 cores the same work would take about 48 minutes plus the serial steps (the layout build, pytest and the stage's own sign-off, under a minute together), inside the 120-minute limit with room for the blocks still to be drawn.

## With every leaf drawn

Drawing every leaf made each chain run slower, because the extracted netlists carry each block's wiring capacitance and split fingers. The first whole run took 153 CPU-minutes, over the budget, and its `limit` bench alone took 45 CPU-minutes, `startup` 35, `rssi` 32 and `offset` 18 (sums of run times from the run folders' file times, under 8-way load).

| Run | Commit | Wall | CPU (user + sys) | spec group of kadlim | faults of kadlim | Verdict |
|---|---|---|---|---|---|---|
| first, every leaf drawn | c23cfce | 21 min 0 s | 153.2 min | 1048 s | 94 s | FAIL, limit_duty_mismatch and startup_mismatch |
| second, 72 pF integrator | 8e2a737 | 22 min 46 s | 163.8 min | 1150 s | 88 s | OPEN, limit_duty_mismatch and slice_duty_mismatch pending; every other configuration PASS |
| third, shorter chain runs | 28b0e0b | 18 min 52 s | 131.6 min | 901 s | 85 s | OPEN, limit_duty_mismatch and slice_duty_mismatch pending; every other configuration PASS |
| fourth, shared wire helpers, same work | 84e5542 | 21 min 57 s | 154.4 min | 1076 s | 92 s | OPEN, the same two rows pending; every other configuration PASS |
| fifth, start-up record of 250 us | 267d811 | 20 min 30 s | 144.4 min | 1001 s | 90 s | OPEN, the same two rows pending; every other configuration PASS; start-up figures unchanged (65.36 us, 181.76 us) |
| sixth, block benches on the drawn bias | c878e10 | 18 min 41 s | 130.1 min | 899 s | 81 s | OPEN, the same two rows pending; every other configuration PASS; chain figures unchanged |
| seventh, the upper edge with vlogic at 1.6 V | 5e041ab | 20 min 21 s | 140.5 min | 980 s | 84 s | OPEN, f_high_low_logic pending beside the same two rows; every other configuration PASS; chain figures unchanged |

The CPU time of the same work moves by up to 17% from run to run on this machine: the second run took more than the first with less work, and the fourth, which changed only layout helpers that draw the same geometry, took 154.4 CPU-minutes where the third took 131.6. The third run's changes kept every figure of the runs they shorten within the spread of a rerun (scratch runs at the five corners against the second CI run):

- The limit bench makes three 3 us runs in place of 4 us, measuring the integrator drift from 1 us and the figures from 1 to 3 us. The duty moved by at most 0.04 point and the inverter duty by about 0.2 point, because 8 periods are averaged in place of 12. A 3 ns step limit was tried first and moved the inverter duty by 0.4 point at ff_cold, so the step stays at 2 ns.
- The start-up record is 300 us in place of 400 us (third run), then 250 us (fifth run), which still holds the slowest sample 68 us past its settling; the settling times were unchanged to the last digit.
- The offset bench runs 1 us after its operating point and averages the second half; the first three samples at each temperature gave the same extremes to 0.01 mV.
- The RSSI bench holds each level 5 us at a 2 ns step limit in place of 6 us at 1 ns, averaging from 3 us; conformity and slope moved by under 0.01 dB and 0.002 mV/dB.
- The slice's DC sweep steps 0.2 mV in place of 0.05 mV.

The seventh run, on the final code, took 140.5 CPU-minutes. It adds one ac run at ss_hot with vlogic at 1.6 V to the work of the sixth (130.1) and fifth (144.4) runs. All three are under the 150-minute budget but with little margin given the run-to-run spread. The limit bench's 37 runs take about 40% of it, start-up and RSSI about 20% each and offset 15%. On 2 cores the same work would take about 72 minutes plus the serial steps (the layout build of the eight cells, about 30 s, pytest and the leaves' own sign-off runs, about 2 minutes together), inside the 120-minute limit.
