# Start-up current ringing under the trapezoidal rule

The startup_mismatch row missed at ss_hot on the schematic, with one sample reported at 390 us, the end of the 400 us record. Which sample missed changed with the netlist (sample 10 before the shared common-mode line, sample 1 after it), and the other runs met with room.

## Cause

The missed samples had settled. Their differential output and common mode were flat from about 50 us on, but i(vdd) alternated between two values from one 50 ns time point to the next to the end of the record (193.4 and 207.7 uA in one sample). The 5% current condition compares every point with the last, which is a low point, so every high point fell outside the band. This is the trapezoidal rule's point-to-point ringing on a stiff node, not a circuit oscillation. About half of the ss_hot runs carried 2 to 12% of it, before and after the change.

## Fix

benches/startup.sp integrates with Gear (`.option method=gear`). The three settling conditions are unchanged. The same deck under Gear gives a flat supply current at the mean of the two alternating values, and the sample settles in 37.8 us.

With the drawn stage extracted, `signoff sim signoff/kadlim.toml startup` now reads 21.4 to 40.4 us at the five corners with nominal devices and 6.3 to 146.8 us over the 24 mismatch samples (ss_cold sample 12 is the slowest, set by the differential output). The supply current of every sample we read back is flat to under 1 nA after 200 us.

As a control, the nominal ss_hot deck, the 12 ss_hot samples and ss_cold sample 12 were run again from the same run folders without the Gear line. Every one settles within 0.2 us of its Gear figure, and i(vdd) after 200 us still jumps by 0.02 to 3.3% from point to point (ss_hot sample 6 the largest). On this netlist none of that crosses the 5% band, but it did on the netlists before, so the row's pass under the trapezoidal rule would rest on chance.
