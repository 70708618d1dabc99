# Trimming the shared senseref tap

With one senseref line from the bias, the nominal output common mode of the chain stages sits 10.3 mV (ss_cold) to 28.3 mV (ff_hot) above vcm, against 4.5 to 24.2 mV with a replica in every stage. The bias's replica is diode-connected, while each stage's own replica ran with its drain near vdd - Vsg, and the different drain voltage moves the replica current.

## Attempt

The bias's tap was moved to lower senseref by about 7% (Xr1 l=228.69, Xr2 l=306.51, same total length, so vcm holds). `signoff sim signoff/kadlim.toml ac --schematic` at the five corners, with operating points read from its run folders:

| Corner | Common mode above vcm, stages 2 to 6 | Chain gain change |
|---|---|---|
| tt | -9.3 mV | +1.3 dB |
| ss_hot | -22.5 mV | +1.1 dB |
| ff_hot | +1.5 mV | +1.1 dB |

The gain rose by 1.5 dB at ss_cold and 1.6 dB at ff_cold, and f_high at ss_hot fell from 10.21 to 9.83 MHz.

## Cause

senseref sets every load current through Xr3, so a lower tap also lowers gm4 and raises each stage's gain. The common mode moved two to three times more than the tap.

## Fix

The tap stays at the 1/6.5 ratio. A trim, if needed, must be made together with the load current and checked against the gain spread.
