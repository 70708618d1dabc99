# PMOS headroom with pfet_01v8

pfet_01v8 has a threshold near -1.0 V at typical. At a few uA it needs about 1.1 V of gate drive, which broke two first cuts:

- The CMFB pair, with its gates at the 0.14 V sense node and its bodies at vdd, could not conduct its tail current. Its bodies are now tied to its common source.
- The RSSI load's PMOS diode would put the summing line near 0.34 V at ss_cold, 1.6 V, which starves the rectifier drains. The RSSI block uses pfet_01v8_lvt for its diode, copy and follower, and its PMOS follower has its own well.

The folding sources and cascodes stay pfet_01v8. They need 16 um of width over eight fingers for 8 uA within 0.35 V of vdd.

Figures come from scratch ngspice decks on the schematic (single devices at tt, and the RSSI block at ss, 1.6 V, -40 C).
