# Stage gain 14 dB lower under signoff than in scratch decks

The first whole-chain run under `signoff sim` gave 55.7 dB of gain and a 24 kHz offset-loop crossover, where the same netlist in a scratch deck gave 70.6 dB.

## Cause

signoff runs ngspice with `ngbehavior=hsa`. In that mode a device with `nf` fingers carries exactly `nf` times the current of one finger, while the default mode applies the edge terms of the whole width. The stage tail (`w=12 nf=6`) therefore fell from 7.4 uA to 5.8 uA, gm1 from 88 uS to 70 uS, and the stage gain from 9.9 dB to 7.9 dB.

## Fix

Scratch decks now use the same `.spiceinit` as signoff. The stage was re-centred in that mode: nine tail fingers (9 uA), eight folding-source fingers, and 4.5 kOhm of degeneration, for 9.8 dB a stage.
