# OTA mirror headroom at the slow corners

The offset loop's OTA is an NMOS doublet whose gates ride on the last stage's outputs, near vcm. vcm sits at 0.94 V at ss_cold and 1.07 V at ss_hot, while the supply is 1.6 V. With a plain pfet_01v8 diode as the mirror (W=0.42 L=16), the diode took most of what was left, and the input devices on the mirror side (Xa1, Xb1) ran in triode.

## Cause

The diode's source-gate voltage is set by pfet_01v8's threshold, near 1.0 V, and at a few tens of nA it does not fall much with width. At ss_cold every shape we tried needed 1.05 to 1.11 V, so the mirror node sat at 0.56 V. The common nodes of the pairs follow the higher input one gate-source voltage down, so near the top of the swing the input devices kept only a few millivolts. The mirror-side current then fell short of the output side and the OTA turned one-sided. That gave a systematic offset of +10 mV at ss_cold and +16 mV at ss_hot, and a balance duty away from 50% before any mismatch.

## Fix

The mirror side is closed through a follower. An nfet_01v8_lvt follower (W=4 L=1, about 1.4 uA from a vbn sink) takes the mirror node as its gate and drives the mirror gates from its source. The mirror node therefore sits one follower gate-source voltage above the mirror gates, and the large gate capacitance of the mirror hangs on the follower's low impedance instead of on the mirror node. The mirror devices became W=0.42 L=20, which matches better than L=16 (table below). A 3 x 3 um cap_mim_m3_1 on the mirror node keeps the follower loop stable (see offset-follower-ringing.md).

OTA alone, ctrl held at vcm, folding nodes at vdd - 0.25 V, DC sweep of the differential input, nominal devices. Vds is the smaller of the two mirror-side input devices, and the balance duty is the one at which a square wave of that amplitude gives no mean current.

| Corner | Mirror node, V | Vds at +175 mV, mV | Vds at +300 mV, mV | Offset, mV | Offset, ctrl at vcm -/+ 0.25 V, mV | Balance duty at 175 / 300 mV, % |
|---|---|---|---|---|---|---|
| tt | 1.331 | 728 | 669 | -7.1 | -12.7 to -2.1 | 48.93 / 49.83 |
| ss_cold | 1.125 | 614 | 559 | -4.1 | -10.4 to +1.4 | 49.55 / 49.93 |
| ss_hot | 1.135 | 402 | 331 | -1.7 | -8.8 to +5.6 | 49.51 / 49.95 |
| ff_cold | 1.471 | 1008 | 954 | -8.5 | -12.8 to -4.7 | 49.41 / 49.78 |
| ff_hot | 1.557 | 886 | 824 | -9.7 | -14.7 to -5.4 | 48.28 / 49.68 |

With the plain diode the same sweep gave 76 and 28 mV at ss_cold and 7 and 2 mV at ss_hot. Every corner now keeps well over 4 UT.

The offset that is left has the other sign and comes from the unequal drain voltages of the two sides. The mirror node sits 0.06 V (ss_hot) to 0.59 V (ff_cold) above ctrl. The L=2 input devices on the mirror side therefore see more drain voltage than those under ctrl, and the mirror output sees more source-drain voltage than the mirror input, so both push a little current into ctrl. It costs about 1.6 points of duty at tt and up to 2.2 points at ff_cold in the limit testbench (see offset-loop-slew-and-duty.md).

## Attempts

- Wider pfet_01v8 diodes of the same area (W=1.68 L=4, W=4 L=4) saved 80 to 150 mV at ss_hot but nothing at ss_cold.
- A pfet_01v8_lvt diode (W=1.26 L=20) fixed the headroom, but its gate capacitance at a few tens of nA put the mirror pole near 300 kHz. The extra phase at two to four times the loop crossover lifted the passband hump near 200 kHz, and f_high at ss_hot fell from 8.87 MHz to 8.64 MHz. Smaller lvt diodes matched worse (W=0.84 L=10 gave 5.3 to 7.5% ratio error).

| Mirror device, 100 pairs at 18 to 21 nA | Ratio error sigma, tt | ss_cold | ss_hot |
|---|---|---|---|
| pfet_01v8 W=0.42 L=16 | 3.7% | 3.1% | 2.7% |
| pfet_01v8 W=0.42 L=20 (kept) | 2.3% | 2.6% | 2.2% |
| pfet_01v8 W=1.68 L=16 | 2.2% | 3.1% | 1.9% |
| pfet_01v8_lvt W=0.42 L=20 | 3.4% | 4.8% | |
| pfet_01v8_lvt W=0.84 L=10 | 5.3 to 6.4% | 7.5% | |

Sweeps and mismatch decks are scratch decks made from a `signoff sim` run folder (same models and compatibility mode) on the schematic. The f_high figures are `signoff sim` of the ac testbench on a copy with the cell swapped.
