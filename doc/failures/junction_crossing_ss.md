# Rank 3 crossing missed at ss after the junctions

## What failed

With the junction rule on every device, the lane at ss with normal wires made 13 errors in 128 bits at each of its three settings, and its far-end eye read as closed (−23.0 mV for the chosen taps), although the waveform itself was clean. Before the rule the lane at ss made no error and had an 87.5 mV eye.

## Cause

The crossing of serializer rank 3 into ffe_delay misses its setup time. The crossing bench at ss gives an L1O setup of −8.1 ps (21.5 ps before the rule) and 7 order errors in 48 bits, with the new driver and with the former driver alike, so the slower digital cells cause it and the driver does not.

## Fix

None yet. The rank 3 fix of design review R2 must now also cover ss with normal wires. The lane at tt makes no error with the new driver.

## Run

`signoff sim signoff/bastap.toml lane --corner ss --at wscale=1` and `signoff sim signoff/bastap.toml crossing --corner ss`, transistors, on the branch and on a copy of the tree at the commit that added the junction rule alone.

## Later design

The rank 3 fix was built later (failure note Rank 3 into ffe_delay misses at ss with doubled wires). On revision 14b2f7b the crossing bench at ss keeps 21.2 ps of L1E setup (`make review`, doc/review_runs.rst), and in the CI run of 6dd0c82 the lane at ss makes no error in 128 bits (datasheet, Results).
