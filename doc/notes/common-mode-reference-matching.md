# Common-mode reference matching

Over 20 mismatch samples the output common modes of stages 2 to 7 lie within -28 mV to +49 mV of vcm at ss_cold and -31 mV to +45 mV at ss_hot (sigma 15 mV, scratch deck on the schematic, seeds 1 to 20). The plan asks for about 10 mV. The CMFB loop gain is 95 to 307 at 1 kHz, so the error comes from the stage replica (Xm11, W=2 L=3.25) and the CMFB pair (Xm14, Xm15, W=4 L=1), which are unchanged.

## Attempts

- CMFB pair at four times the area (W=8 L=2): the phase margin at ss_hot fell from 65.5 deg to 55.7 deg against 60. The pair's gate capacitance puts a pole at its common source, whose impedance is 1/gm at 0.5 uA. At W=4 L=4 it read 59.4 deg, and at W=8 L=1 (twice the area) 61.2 deg, which leaves no room for the drawn cell's wiring. `signoff sim` of the cmfb bench on the schematic.
- Replica at W=4 L=10 in the stage and in the bias: the nominal error at the corners became -11 mV to +13 mV, but vcm rose by 10 mV at tt and the offset loop's tone-on balance moved. The limit bench at tt then read duty_residual_pct 3.67% against 1% and a balance duty of 53.6%, where the old replica gives 0.38% and 51.8% (`signoff sim`, schematic). The replica stays at W=2 L=3.25.

## Nominal error

The loads now have L=1.5 and the replica L=3.25, so the nominal error is +14.2 mV at tt, +7.3 mV at ss_cold, +4.5 mV at ss_hot, +19.9 mV at ff_cold and +24.2 mV at ff_hot (stage 4, scratch deck). The fast corners are further from 10 mV than before (+13.8 mV and +17.9 mV).
