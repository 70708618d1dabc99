# Chain gain on the extracted stage at the fast corners

With the extracted stage in the chain, the ac bench reads 2.1 dB more gain than the schematic at ff_cold and 0.8 dB less at ss_hot.

| Corner | Gain, schematic | Gain, extracted stage | f_high, schematic | f_high, extracted stage |
|---|---|---|---|---|
| tt | 66.1 dB | 66.4 dB | 11.57 MHz | 10.94 MHz |
| ss_cold | 65.8 dB | 65.0 dB | 10.38 MHz | 9.98 MHz |
| ss_hot | 70.5 dB | 69.7 dB | 10.21 MHz | 9.82 MHz |
| ff_cold | 59.3 dB | 61.4 dB | 12.79 MHz | 11.87 MHz |
| ff_hot | 64.8 dB | 66.0 dB | 12.90 MHz | 12.00 MHz |

The schematic column is `signoff sim signoff/kadlim.toml ac --corner X --samples 0`. The extracted column is the same bench in a scratch copy of that configuration with a layout key for kadlim_stage. Every row is met in both.

## Cause

The gain change is not in the wiring, because removing every extracted capacitor leaves the stage gain unchanged. The netlist writes the tail sink as one device (w=54 nf=27), while the layout, and so the extraction, has 27 separate fingers of W=2. In a scratch deck of the stage bench at ff_cold on the schematic, writing Xm4 as 27 separate fingers raises the stage gain from 8.41 dB to 8.60 dB, about two thirds of the 0.29 dB a stage seen on the extracted cell. Drawing the input pair, folding sources and cascodes in the layout's fingers moves it by less than 0.1 dB.

## Fix

None in the layout. Writing Xm4 of spice/kadlim_stage.spice as its drawn fingers would bring the schematic's gain at the fast corners close to the cell's. The rest of the shift has not been traced.
