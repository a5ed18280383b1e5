# Duty trim step at the MSB transition

## What failed

With bit capacitors of 18 aF·2^i, the UI mismatch jumped by 1.96 ps between codes 31 and 32 at tt, 3.51 ps at ss and 1.32 ps at ff, while a step of one LSB elsewhere was about 0.04 ps. The duty loop would have dithered across the MSB transition.

## Cause

Every switch node carries its own wire load of cwire·wscale (0.15 fF). An off switch leaves the bit capacitor in series with that load, so a bit only adds C²/(C + 0.15 fF) when it turns on. This is 2 aF for the 18 aF LSB but 457 aF for the 576 aF MSB, far from binary.

## Fix

The bit capacitors were resized so that C²/(C + 0.15 fF) is binary (45, 68, 103, 162, 264 and 448 aF for 10.5 aF·2^i), and the switches were reduced to 1 to 4 fins to keep their junctions small. Note that the correction assumes wscale = 1, so the steps will drift from binary when every wire load is doubled.

## Run that showed it

The dcc_range bench at tt, ss and ff with the first capacitor set (schematic netlists, development signoff configuration).

## Later design

The trim now has seven bits and the capacitors above are gone. Bits 0 to 3 are single capacitors of 51.8, 77.2, 117.6 and 184.3 aF·cscale on 1-fin switches, and bits 4 to 6 are 1, 2 and 4 equal units of 313.2 aF·cscale, each on its own 2-fin switch (failure note Duty trim step backward at code 64 with the junctions).
