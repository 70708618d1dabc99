# Ringing of the OTA mirror follower

The OTA's mirror is closed through an nfet_01v8_lvt follower (see offset-ota-headroom.md). This forms a local loop: the mirror node drives the follower, the follower drives the mirror gates, and the mirror input device returns the current to the mirror node. The mirror node is high-impedance and the follower output is low-impedance, so on paper the loop has one dominant pole.

## What we met

Without any capacitance added at the mirror node, the start-up testbench never settled at any corner (383 to 390 us at four corners, and unsettled at ff_hot). The last-stage output wandered by tens of millivolts and the supply current moved by 5%. A transient of the OTA alone showed why: the mirror node swung between 0.7 V and 2.3 V at about 2.4 MHz, with microamps in the output. An ac analysis of the OTA alone had shown only a rise of the mirror path above 3 MHz, which did not reveal the oscillation.

## Cause

The follower's gate-source capacitance and the mirror input's gate-drain capacitance tie the mirror node to the mirror gates. With no other capacitance on the mirror node, the loop gain measured at the follower gate (Middlebrook injection) did not fall below 1 until about 100 MHz or beyond, where the phase had passed -270 deg.

## Fix

A cap_mim_m3_1 of 3 x 3 um (20 fF at tt) from the mirror node to vss sets the dominant pole. The follower runs at about 1.4 uA from a vbn sink (W=4 L=4), so that its output pole stays well above the loop crossover.

| Mirror-node cap, follower | Follower-loop phase margin, worst corner | f_high at ss_hot |
|---|---|---|
| none, W=2 L=1 at 0.3 uA | oscillates in start-up and alone | 9.59 MHz |
| none, W=2 L=1 at 0.7 uA | oscillates alone | |
| 2 x 2 um, W=2 L=1 at 0.7 uA | oscillates at ff_cold and ff_hot | |
| 3 x 3 um, W=2 L=1 at 0.7 uA | 49 deg (ff_cold) | 8.92 MHz |
| 3 x 3 um, W=4 L=1 at 1.4 uA (kept) | 60.6 deg (ff_cold) | 8.874 MHz |
| 4 x 4 um, W=2 L=1 at 0.7 uA | 66 deg (ff_cold) | 8.75 MHz |

A smaller follower (W=0.42 L=0.5) was worse, because its output pole fell.

A larger cap slows the mirror path again and the loop peaks more, so 3 x 3 um is the smallest size that holds 60 deg. The kept design settles in the start-up testbench in 21 to 41 us at the five corners.

Loop margins come from scratch decks of the OTA alone, made from a `signoff sim` run folder, at 0 V and +300 mV of input, at tt, ff_cold, ff_hot and ss_hot. The oscillations were seen in transients of the OTA alone at the five corners, and in `signoff sim` of the start-up testbench. f_high and settle_us are `signoff sim` on the schematic.
