# clkgen bench operating point

## What failed

The clkgen bench stopped before its transient with "Transient op failed, timestep too small". Gmin and source stepping both failed, and the pad clock nodes came out as NaN.

## Cause

The four TSPC dividers have dynamic nodes and no reset, and together with the cross-coupled inverters of the buffer they leave the DC solution undefined. The buffer and trim alone, or one divider alone, found an operating point.

## Fix

The benches skip the operating point (uic) and ramp VDD from zero over 100 ps under a running clock. This is also the start-up case that the dividers must handle, since they have no reset.

## Run that showed it

benches/clkgen.sp at tt (schematic netlists, development signoff configuration).
