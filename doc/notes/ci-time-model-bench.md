# CI at 34.8 minutes with the model bench

The first `.ci/run` with the model bench took 34 min 47 s on 8 cores, against a 30-minute aim. The spec group took 1808 s and the faults 262 s.

## Cause

signoff starts the runs in the order of the rows, and the model row comes last. The model bench started after every other run had been handed out, at 25.8 minutes, and then ran alone for 4.3 minutes. Most of that was the transistor chain at seven RSSI levels in one ngspice run, about 33 s a level. The planted rectifier fault reruns the same bench, so the faults group paid the same 4.3 minutes.

## Fix

The model bench now starts the transistor chain as six ngspice runs, one a level and each on one thread in its own folder, and makes its block runs and the model run beside them. The chain takes the bench's six levels only, since the row compares six. The stage's DC sweep was also thinned. The bench then took 41 s at tt in `signoff sim signoff/kadlim.toml model --corner tt` on an otherwise idle machine.

The next `.ci/run` in a fresh clone took 27 min 39 s, with 1599 s for the spec group and 44 s for the faults.

A later `.ci/run` in a fresh clone under /tmp took 42 min 12 s, with 2455 s for the spec group. The limit deck, unchanged between the two runs, took 5.9 minutes at tt there against 3.9 minutes before, so the machine ran about half as fast again during that run. CI time on this machine therefore moves by that much from run to run, and the 30-minute aim is met only on the faster runs.
