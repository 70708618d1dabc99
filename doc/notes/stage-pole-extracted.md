# Stage pole on the extracted cell

The drawn stage meets its own row with the final sizes. Loaded by a second stage, its -3 dB pole is 34.0 MHz at ss_hot against at least 30 MHz.

| Netlist of the stage under test and of its load | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Schematic, both | 39.7 MHz | 35.9 MHz | 42.8 MHz | `signoff sim --schematic` |
| Extracted devices, no wiring capacitance | 41.5 MHz | 37.7 MHz | 44.3 MHz | scratch deck |
| Extracted, both | 37.5 MHz | 34.0 MHz | 40.2 MHz | `signoff run`, extracted layout |

The drawn devices carry less junction capacitance than the netlist's ad and as, because neighbouring fingers share their stripes, so the extracted devices alone are faster than the schematic. The wiring then takes 3.7 MHz at ss_hot. The scratch decks were made from the signoff run folder of the stage bench at ss_hot, with the listed nets' capacitors removed.

| Nets | Wiring capacitance, each | Pole at ss_hot without it |
|---|---|---|
| outp, outn | 8.5 fF | 35.6 MHz |
| inp, inn | 4.7 fF, 4.2 fF | 35.4 MHz |
| loadn, loadp | 5.2 fF, 4.8 fF | 34.6 MHz |
| foldn, foldp | 10.8 fF, 11.9 fF | 34.8 MHz |

Each capacitance is Magic's total on that net, coupling to every other net included. An input counts for more than its value on the pole, because part of it couples to the folding node that moves against it.

## Cause of the earlier misses

- The first drawn cell (older sizes, 0.35 um resistors) gave 26.5 MHz at ss_hot, and the first draw of the redesigned schematic gave 26.8 MHz. The folding nodes carried 25 fF each, 6 fF of it between foldn and foldp.
- The generator's full metal 1 on every diffusion stripe coupled the drains to their neighbours along the whole finger.
- The folding sources were two rows of 14 two-micron fingers, so each drain strap ran 30 um beside the other.

## Fix

- The input pair, folding sources, cascodes and loads keep their stripes in local interconnect. A contact and via are dropped only where a strap lands. With the vdd strap moved between the two drain straps of each row, this took the stage pole at ss_hot from 26.8 to 27.9 MHz on the older sizes.
- The folding sources are one A B B A row of four 6 um fingers a side, with the vdd strap between the foldn and foldp straps.
- The final sizes (cascodes W=24, loads W=6 L=1.5) raised the schematic pole at ss_hot from 31.4 to 35.9 MHz.
