# Loop variables that overwrite the layout helpers' state

The first build of kadlim_bias stopped at its first device with "can't set ::cell(bias_p6,stripes): variable isn't array", and after that fix with "can't set at: variable is array".

## Cause

layout/common.tcl keeps each device's terminals in the global array `cell` and each placement in the global array `at`. A block script runs at global level, so `foreach cell $pmos_row` and `foreach {side at} ...` replaced those arrays with plain variables.

## Fix

The loops in block scripts use other names (`device`, `position`). The build log shows the error, and no GDS is written.
