# Starved slice driver peaking the chain

A first form of the slice driver starved its pull-down through an nfet on vbn (W=16 L=2, about 8 uA at tt) to bound the crowbar current while the decision node slews. In the ac bench the chain's gain then rose from 66 dB to a 72 dB peak at 4 MHz, so the lower -3 dB edge read 3.0 MHz at tt, and f_high fell to 7.21 MHz at tt and 6.64 MHz at ss_hot.

## Cause

The ac bench holds both comparators at their balance, where each decision node has a gain of about 70 from the differential input. The starve device's drain follows the decision, and its gate-drain capacitance feeds that into vbn, which sets the tail of every stage. The two sides do not cancel, because each trips 2 to 4 mV off zero and only one of them sits on its steep part. Holding the starve gates on a filtered copy of vbn restored the passband (10.25 MHz at tt), and filtering the comparator tails alone did not.

## Fix

The driver has no starve device and nothing in it is biased from vbn. The starve saved only about 0.1 uA at tt. The comparator tails stay on vbn, since their drains follow the input common mode, not the decision.

Figures come from `signoff sim signoff/kadlim.toml ac --corner ss_hot,tt --samples 0` on the schematic with the stage extracted, and from scratch copies of its tt deck with the slice changed.
