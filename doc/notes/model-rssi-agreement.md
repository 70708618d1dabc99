# Model RSSI 1.1 dB above the transistors at 100 mV

The first whole run of the model bench (`signoff sim signoff/kadlim.toml model --corner tt`) gave `rssi_err_db` = 1.11 dB against a 1 dB row. The model matched the transistors at 0.316 mV and drifted up by about 0.5 mV per 10 dB, to 3.2 mV high at 100 mV (slope 2.95 against 2.91 mV/dB).

## Cause

Three fits were taken over ranges that the chain never uses, or in too simple a form.

- The stage's limited swing was fitted on the first stage alone, driven to only +/-0.2 V. Its tanh came out at 269 to 278 mV, against about 262 mV that a stage reaches when driven by another stage.
- The rectifier law was fitted over +/-0.5 V of drive, +/-50 mV of common mode and 0.6 to 1.4 V on isum. It missed by up to 12.6 nA, most of it in common mode and drain voltage that no rectifier in the chain sees.
- The follower of kadlim_rssi was taken as a constant shift with a linear term. Its shift falls from 328 mV to 295 mV over the load range with a visible bend, so the linear fit was 0.8 mV high at the 100 mV level. The load law, a quadratic through zero, missed by up to 6.8 mV over 2 to 16 uA.

A probe run at 100 mV showed that the stage amplitudes, their common modes and the isum voltage of model and chain agreed to about 1%, and that the load voltage of the chain was read back through the follower 0.8 mV lower than the model's law gave. That pointed at the RSSI block.

## Fix

- The stage's gain and swing are fitted on the second of three stages, over the whole output range of the first, as stages 2 to 7 see it.
- Each rectifier is fitted over the drive it sees (+/-0.3 V for a stage rectifier, +/-0.35 V for the input one), -10 to +30 mV of common mode and isum within 0.2 V of its mid-range value. The largest error fell to 7.6 nA.
- The load law gained a constant term and the follower a quadratic one, fitted over 4 to 13 uA. The curvature of the load is applied after the filter, as the copy device sees it.

The model then read 0.22 dB from the transistors at the worst of the six levels (0.20 dB model conformity), in the run named above. The stage gain was later taken from a cubic through +/-25 mV about the zero crossing rather than a line through +/-6 mV, which had read the tanh's slope about 0.1% low, and the worst level came to 0.14 dB.
