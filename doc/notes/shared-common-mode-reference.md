# Shared common-mode reference

Every CMFB compares its sense node with senseref, the tap of a load replica at 1/6.5 of the load current. The bias already holds such a replica for vcm, so the seven stages take senseref from it instead of each carrying a copy. The CMFB tails take their gate from vbp, the bias's PMOS master, and run at half the unit density (W=2 L=4, 0.46 uA at tt).

| Port of kadlim_stage and kadlim_bias | Direction at the stage | Function |
|---|---|---|
| senseref | input | Tap of the bias's vcm replica, reference of the CMFB pair (Xm15) |
| vbp | input | Gate of the CMFB tail (Xm13), 2 um fingers at 1 uA each in the bias |

senseref carries 2 pF to vss and vbp 1 pF to vdd in the bias. The seven CMFB pairs and tails couple the common-mode ripple at twice the IF back onto these lines, and the capacitors put each line's pole under it. senseref sees about 71 kOhm (1.1 MHz with 2 pF) and vbp the 33 kOhm of the master diode (4.8 MHz with 1 pF). vbp-decoupling-rail.md gives the reason for the rail of the vbp capacitor.

## Results

The drawn stage loses the replica's two devices and its two snake resistors (535 um of 0.69 um poly), and shrinks from 49.8 x 61.9 um to 44.6 x 41.5 um (1849 um2). `signoff run signoff/kadlim_stage.toml` passes, with the stage pole at 34.16 MHz at ss_hot.

The rows below come from `signoff sim signoff/kadlim.toml BENCH --samples 0` with the drawn stage extracted in all seven places and the other blocks as schematics. The before column is the same run on the previous netlist.

| Row | Before | After |
|---|---|---|
| Power at tt | 349.3 uW | 331.4 uW |
| Noise at ss_hot / tt | 39.90 / 34.69 nV/rtHz | 39.95 / 34.71 nV/rtHz |
| Gain, five corners | 61.3 to 69.8 dB | 61.3 to 69.6 dB |
| f_high at ss_hot | 9.76 MHz | 9.82 MHz |
| cmfb_phase_margin, five corners | not run | 74.9 (ss_hot) to 79.7 deg |
| CMFB loop gain at 1 kHz, five corners | not run | 69 (ff_hot) to 288 |
| Start-up, five corners / 24 mismatch samples (before under the trapezoidal rule, see startup-trapezoidal-ringing.md) | 21.3 to 40.4 us / 11.2 to 88.5 us | 21.4 to 40.4 us / 6.3 to 146.8 us |

The power falls by 17.9 uW. Each stage now draws 23.04 uA at tt idle against 24.47 uA before, 10.0 uA less over the seven stages (doc/currents.md, and the same operating point on the previous netlist).

## CMFB loop gain at ff_hot

At ff_hot and 1.98 V the pair device on senseref (Xm15) sits closest to triode. The half tail lowers ctail by about 50 mV while senseref holds, so the whole step comes out of Xm15's Vsd, which falls to 123 mV against a Vdsat of 76 mV (schematic operating point). The loop gain at 1 kHz at ff_hot is 69 on the extracted stage, against 95 before the change on the schematic, and every other corner stays above 239. We keep Xm14 and Xm15 at L=1. The loop gain still clears the plan's 20 dB by more than 10 dB and the margin is higher at L=1. L=2 would restore about twice the gain at ff_hot (134 in a schematic trial) for about 2 degrees of margin, more gate capacitance on senseref and a redrawn pair.

## Common mode

The bias's replica is diode-connected, while each stage's replica ran with its drain near vdd - Vsg, and the drain voltage moves the replica current. The nominal common mode of the chain stages therefore rose by a few millivolts at every corner. With the extracted stage it sits +16.0 mV above vcm at tt, +12.0 mV at ss_cold, +13.3 mV at ss_hot, +18.5 mV at ff_cold and +23.9 mV at ff_hot, the same in all seven stages to 0.03 mV. Over 20 mismatch seeds at each slow corner the seven stages lie within -30.0 to +42.1 mV of vcm at ss_cold and -29.8 to +45.1 mV at ss_hot, with a sigma of 15.0 and 15.3 mV. These come from operating points of scratch decks made from the ac run folders at the five corners (seeds 1 to 20 with mismatch on). See senseref-tap-trim.md for why the tap is left at 1/6.5. One line also means that any error of the one replica moves all seven stages together, while the spread from stage to stage is still set by each CMFB pair's own mismatch.

## Noise and start-up

The line reaches each stage as a common-mode input, so on nominal devices it adds no differential noise. Over two mismatch seeds at ss_hot the CMFB, tail and bias groups of the `.noise` contributions stay under 0.5 nV^2/Hz (schematic scratch decks).

vbp carries current as soon as iref flows, so the CMFB tails no longer wait for vcm to rise through each stage's replica.
