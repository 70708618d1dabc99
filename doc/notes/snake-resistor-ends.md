# Snake resistors drawn without end metal

The first LVS run of the drawn stage found both replica resistors (the two-leg and seven-leg snakes) open at every end.

## Cause

The PDK generator draws a straight res_high_po with local interconnect, contacts and metal 1 on its ends, but a snake (`snake 1`) gets only the poly contact and local interconnect. Our vias landed on metal that was not there.

## Fix

Each resistor end now gets its own mcon under the via when its cell has no contacts of its own on the ends. Doing the same on a straight resistor overlapped the generator's contacts and failed the mcon spacing rule, so the script checks the cell first.

Figures come from `signoff run signoff/kadlim_stage.toml --only drc,lvs` on the extracted layout.
