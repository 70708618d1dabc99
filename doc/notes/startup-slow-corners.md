# Start-up too slow at the slow corners

The start-up row misses at ss_cold (269.6 us) and ss_hot (226.8 us) against 200 us. It is met at tt (148.3 us) and at both fast corners (89 us).

## Cause

With 2 mV at the input the chain saturates and the OTA switches fully, so the integrator slews at the OTA's tail current over 47 pF until the loop comes out of saturation. For a given loop corner the time goes as 1/V_eff. The OTA pair runs at V_eff of about 90 mV at tt, under the 100 mV budget, and less at -40 C. The slow corner's high capacitors and the lower PTAT current at -40 C add to it.

For a given loop corner f_c the time goes as T x f_c ~ A_chain x V_os / (2 pi V_eff). The chain gain is what separates the corners: 71 dB at ss_cold and 77 dB at ss_hot against 58 dB at ff_cold. By hand, most of that spread comes from the strong-inversion loads, whose gm follows mobility. The slow corners therefore carry both the highest gain and the lowest V_eff.

## Fix

Open, and listed in signoff/pending. A higher loop corner is limited by the upper edge at ss_hot (8.19 MHz against 8 MHz), because the loop's excess phase lifts the passband near 1 MHz. One attempt is recorded here: with the feedback-pair degeneration at 80 kOhm the start-up time fell to 212 us at ss_cold and 173 us at ss_hot, but the upper edge at ss_hot fell to 7.61 MHz, so the change was not kept. A flatter gain over the corners would shorten the slow corners most, but it means a load in weak inversion, against the plan's strong-inversion load, so it is an architecture change that needs a review first.

Figures come from `signoff run` on the schematic; the recorded attempt is `signoff sim` on a copy.

## Later result

With the follower OTA and its wider tails (see offset-loop-slew-and-duty.md), the loop crosses over near 100 kHz and the integrator slews at 0.74 V/ms at ss_cold. `signoff sim` of the start-up testbench on the schematic gives 20.7 to 41.4 us at the five corners with nominal devices, and 12.2 to 110.1 us over the 24 mismatch samples of the startup_mismatch row (worst at ss_cold, sample 12).

With 15 mV at the input (`make recorded`, extracted stage) the chain settles at 239.9 us at tt and 249.2 us at ss_hot, and does not settle within the 400 us record at ss_cold. The integrator needs about 0.33 V of travel for 15 mV at gm1/gm_fb near 22, more than the 0.25 V range, and at ss_cold the feedback pair runs out of current first. The limit testbench with 15 mV still finds its balance at all three corners (the integrator 0.31 V above vcm at ss_cold), so the loop holds 15 mV in steady state but is slow to reach it.

The start-up rows with 2 mV are met on the extracted stage: 21.3 to 40.4 us at the five corners and 11.2 to 88.5 us over the 24 mismatch samples (`signoff run`).
