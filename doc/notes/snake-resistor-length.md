# Snake legs on the half grid extract long

The 35 um replica resistor, drawn as a two-leg snake, extracted at 35.175 um and then 35.41 um, outside the 1% that LVS allows.

## Cause

A snake's extracted length is not legs times leg, because of its bends, so the script trims the leg from trial extractions. Magic extracts a snake whose leg is an odd multiple of 5 nm about 0.18 um long. For three legs, 12.90 um gave 34.80 um, 12.905 um gave 34.995 um and 12.91 um gave 34.83 um, so the trim did not converge.

## Fix

Legs are kept to 0.01 um and trimmed until the extracted length is within 0.02 um. The two snakes now extract at 35.01 um and 139.70 um.

Figures come from Magic extractions of single generator cells in a scratch folder and from `signoff run --only drc,lvs` on the extracted layout.
