# Coupled replica slice misses the duty over mismatch

The first kadlim_slice coupled each stage-7 output into its inverter input through 1 pF of cap_mim_m3_1 and biased the input through 800 kOhm of res_high_po from a threshold replica built of inv_1's own devices (eight in series, two in parallel at each step, about 1 uA at tt). On nominal devices it met the plan: the inverter outputs reached within 5.7% of each rail, their high time lay between 47.17% (ff_cold) and 50.69%, and every edge crossed within 2.08 ns of the differential zero crossing.

Over mismatch it did not. Of the first three ss_cold samples of the limit bench, two missed 50 +/- 3%: 46.82% on the n side of sample 1 (outp-outn duty 48.70%) and 46.86% on the p side of sample 2 (outp-outn duty 50.39%).

## Cause

The coupling is passive, so the inverter input moves at stage 7's own edge rate, about 8 to 20 mV/ns, and every millivolt of the inverter's threshold error moves its edges. At ss_cold the duty moves 0.078 points per millivolt. With inverter n's threshold lowered by 42.7 mV (the worst of 16 slice bench samples), that inverter is high 44.58% of the time, against 47.92% on nominal devices, while the untouched side reproduces the nominal run. Over the corners the sensitivity is 0.05 to 0.08 points/mV. The kit cell's own threshold spreads with 17.6 to 20.7 mV sigma, which is 1.4 to 1.6 points of duty sigma at ss_cold, so about one sample in four fails before the chain's own duty spread counts. No replica can follow a threshold that belongs to each inverter alone.

A second, smaller error came from the threshold definition. The replica was matched to the input where inv_1's output equals its input, but the duty rows read each output at half its rail, a point 3.4 to 10.9 mV lower, so both inverters lost 0.6 to 1.4 points of high time on nominal devices.

## Fix

The switching decision is taken before inv_1. kadlim_slice now holds a comparator on each side that decides on outp - outn and drives the inverter input from rail to rail in a fraction of a nanosecond, so inv_1's threshold and its mismatch move the duty by hundredths of a point (doc/notes/slice-comparator.md). The replica, the coupling capacitors and the bias resistors are gone.

Figures come from the schematic of the slice with the stage extracted: `signoff sim signoff/kadlim.toml limit --corner tt,ss_cold --samples 3` and the nominal runs at the five corners on the old twelve-microsecond limit bench, the slice bench over 16 samples at tt and ss_cold, and a scratch copy of the ss_cold limit deck (its fourth preset run) with inverter n's input raised by 42.7 mV.
