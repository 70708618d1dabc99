# Start-up over mismatch with the loop drawn

With every leaf extracted, `startup_mismatch` missed at ss_cold sample 12: 209.2 us against 200 (the same sample read 180.2 us with the loop's schematics).

## Cause

Start-up is slew-limited, so it goes with the integrator's capacitance over the OTA's tail current. The drawn OTA and integrator add a little lag and capacitance, and the extracted netlists re-draw every sample's mismatch (doc/notes/duty-mismatch-drawn-leaves.md), so sample 12 is a die with more offset to travel.

## Fix

The integrator is 42 units of 29.12 um in place of 49, 72.2 pF in place of 84.2 pF, in spice/kadlim_ocl.spice and in its drawn array (7 columns by 6 rows). The start-up rows then read 34.0 to 65.3 us at the five corners and 6.5 to 181.8 us over the 24 samples (`signoff sim signoff/kadlim.toml startup`, every leaf extracted).

## Cost

The loop closes about 17% higher. f_low rises from 45.0 to 53.1 kHz at ss_hot, its worst corner, against 200, and the offset-loop phase margin reads 71.4 to 74.8 deg. The low-frequency hump of the passband grows by 0.1 dB at ss_hot, and because f_high is read 3 dB under the peak and the passband falls only about 1.2 dB an octave near 8 MHz, f_high at ss_hot fell from 8.41 to 8.16 MHz. Tightening the route estimates of the outn nets and stage 7's outputs to what the macro's extraction gives (doc/routes.md) brought it back to 8.25 MHz, and the macro's flat extraction reads 8.20 MHz.
