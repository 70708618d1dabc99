# Short-gate devices and one-sided gate contacts

The rectifier devices (L = 0.25 um) broke the first DRC runs of the drawn stage twice.

## Cause

- With poly contacts top and bottom, the unused contact's metal 1 pad is 0.29 x 0.23 um, under the 0.083 um2 metal 1 area rule. Magic reported one on each of the three devices.
- With the top contact removed, the generator moves the diffusion contacts towards the missing side. Our tracks were measured from the cell centre, so a via pad hung below the stripe and came within 0.14 um of the gate contact's metal.

## Fix

The rectifier devices have poly contacts on one side only, and every track is measured from the middle of the device's diffusion contacts.

Figures come from Magic's DRC of the cell in a scratch build.
