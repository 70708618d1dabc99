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
