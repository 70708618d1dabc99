# vbp decoupling rail

vbp, the bias's PMOS master gate, also biases the seven CMFB tails once they share the bias's lines, so it runs across the whole row and carries 1 pF (Xc3). The capacitor first went to vss.

## Failure

`signoff sim signoff/kadlim.toml startup --corner ss_cold,ss_hot --samples 12` missed at ss_cold sample 12, with the record ending unsettled at 390 us. The outputs had settled by 100 us, but the supply current alternated between 129 and 139 uA at every 50 ns time step to the end of the record. Moving Xc3 to vdd made that sample settle, and we took the rail for the cause.

## Cause

The rail was not the cause. The alternation is the trapezoidal rule's ringing, which moves from sample to sample with any netlist change (startup-trapezoidal-ringing.md). Under Gear, ss_cold sample 12 on the final netlist settles in 146.4 us with Xc3 to vss and in 146.8 us with Xc3 to vdd, with a flat supply current in both. The same sample under the trapezoidal rule with Xc3 to vdd settles in 146.7 us but still carries 1.6% of point-to-point ripple in i(vdd). These are scratch decks made from the run folder of `signoff sim signoff/kadlim.toml startup` (extracted stage).

## Fix

Xc3 stays from vbp to vdd, because the line is a PMOS gate. Tied to vdd it follows supply steps and holds the Vsg of the master and of every copy, where to vss it would hold the gate still while the sources move.
