# Notches between pieces of one net

KLayout's deck and Magic's full rules both judge the flat macro by geometry, not by net. Where the macro carried a cell's 0.4 um metal 3 stub out to a via with a 0.34 um wire, the via's 0.5 um pad, the short thin wire and the stub left a notch under 0.3 um on each side, and both decks reported metal 3 spacing errors on a single net. The same happened in metal 4 where the chain input's line met the input rectifier's stub through a narrow jog.

Each stub is now carried out as a box as wide as the via's pad, and the jog is a filled box, so no notch is left.
