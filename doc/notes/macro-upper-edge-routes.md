# Upper edge on the macro's flat extraction

The macro's own row, the upper -3 dB edge at ss_hot on its flat extraction (signoff/kadlim_top.toml, `macro_f_high`), missed on the second floorplan. The chain with every leaf extracted and the old 5 fF route estimates read 8.74 MHz there.

| Floorplan | macro_f_high at ss_hot | Run |
|---|---|---|
| First: stages 4 um apart, outputs leaving at y = -18 and -19, OTA after the shared-line band | 8.01 MHz | `signoff run signoff/kadlim_top.toml` |
| Second: outp run moved to -19.6, OTA moved 2 um right | 7.90 MHz | same |
| Final: stages 2.6 um apart, shorter stage access, shared-line band moved left of the row, OTA next to the slice | 8.45 MHz | same |

## Cause

- Each inter-stage output carried about 7.7 fF of route: metal 4 over the stage it leaves, a jog in the gap and metal 4 into the next stage. Of that, 1.3 fF coupled outp to outn, which counts twice for a differential signal.
- Stage 7 drove the slice, the sense lines to the OTA and the columns to its pins. The sense lines ran about 46 um past the band where the shared lines fall to the channel, and outp and outn ran 1.2 um apart for 28 um up to the top edge. The flat extraction gave 7.7 fF between outp and outn, against 3.2 fF inside the three cells.
- Moving outp's run 0.6 um further from outn brought it within 0.55 um of the stage's vbnc bus, which cost more than the coupling it saved.

## Fix

- The stage gap is 2.6 um, the least that keeps the outp climb 0.3 um from the next stage's vss spine, and the stage pins are taken at the points of their metal 2 nearest the neighbour stages.
- The shared lines fall from their metal 5 tracks to the channel left of the row, beside the input rectifier. The OTA then sits 44 um after stage 7, just past the slice and its columns.
- The output pin columns run 3 um apart.
- The route estimates of spice/kadlim_top.spice were raised to cover the flat extraction net by net (`make routes`, doc/routes.md), so the chain benches carry 8 fF on each inter-stage output and 18 fF on stage 7's. The locked f_high row then reads 8.41 MHz at ss_hot in a `signoff sim` run of the ac bench, and the macro's own row 8.45 MHz.
