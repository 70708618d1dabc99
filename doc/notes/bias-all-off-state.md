# Bias lines resting at zero

The first kadlim_bias settled with vbn at 33 mV and every line off.

## Cause

The reference diode was a low-voltage cascode whose cascode gate, vbnc, came from a PMOS copy that the bias itself fed. With vbnc at zero the cascode blocks iref, so nothing starts the PMOS master either. The all-off state is a valid operating point.

## Fix

The reference diode and the PMOS master branch have no cascode. vbnc is made from the master and only cascodes the copies. The copies' Vds now differs from the diode's, which costs a few percent of current accuracy at L = 2 um.

Figures come from a scratch ngspice deck of the bias and two stages on the schematic at tt.
