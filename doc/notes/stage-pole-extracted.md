# Stage pole below 30 MHz on the extracted cell

The drawn stage misses its own row. Loaded by a second stage, its -3 dB pole is 29.3 MHz at tt, 26.5 MHz at ss_hot and 31.5 MHz at ff_cold, against at least 30 MHz at every corner.

| Netlist of the stage under test and of its load | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Schematic, both | 35.8 MHz | 32.5 MHz | 38.3 MHz | `signoff sim --schematic` |
| Extracted, both | 29.3 MHz | 26.5 MHz | 31.5 MHz | `signoff run`, extracted layout |
| Extracted devices, no wiring capacitance | | 32.4 MHz | | scratch deck |
| Extracted stage, schematic load | | 28.4 MHz | | scratch deck |
| Schematic stage, extracted load | | 30.1 MHz | | scratch deck |

The scratch decks were made from the signoff run folder of the stage bench at ss_hot.

## Cause

- The schematic itself leaves little room. With no wiring at all the pole is 32.5 MHz at ss_hot, so 30 MHz allows only about 8% more output capacitance.
- The stage's own output wiring costs about 12% of the pole. Magic puts 8.8 fF on outp and 9.6 fF on outn, of which 5.2 fF and 5.7 fF go to the substrate and 1.1 fF lies between the two outputs.
- The next stage's input wiring costs about 7%. The input pair's gate bars run across its finger array, and Magic puts 8.0 fF on inp and 7.3 fF on inn.
- The outputs are long because the resistor row is 24 um tall and separates the loads from the cascodes, and the rectifier inputs sit one row below the loads.

## Fix

Open. With the input pair drawn as it is, the next stage's input wiring alone takes the pole to 30.1 MHz at ss_hot, so the stage's own outputs would have to add almost nothing. A shorter resistor row (more snake legs) was started to bring the cascodes next to the loads, but the wider snake moved the resistors past the input pair's drain straps and broke the hand-placed routes, so it was reverted before it gave a figure. The stage sizes are being reworked, and the row must be rerun on the extracted cell after that.
