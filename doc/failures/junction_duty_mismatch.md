# Duty mismatch at ss after the junctions

## What failed

With the junction rule on every device, the duty bench at ss gave a worst trimmed odd/even UI mismatch of 4.58 ps over its 16 seeds, above the 3 ps limit (2.27 ps before the rule). The untrimmed mismatch rose from 5.15 to 9.51 ps, the pulse width distortion from 2.34 to 3.20 ps, and the cost from 64 to 93 CPU s a seed on average.

## Cause

Not traced here. The same bench with the former driver (192-fin pairs, former predriver, no tail gate capacitors) and the junction rule gave 4.75 ps trimmed and 9.83 ps untrimmed, so the new driver does not cause it. The extra drain capacitance lies on every node of the clock buffer, the trim, ck_delay and the selectors, whose A-path and B-path clock delays set most of the trimmed mismatch (doc/duty.md).

## Fix

None yet. The clock and selector path must be re-balanced with the junctions on.

## Run

`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss`, transistors with threshold mismatch, on the branch with the new driver and on a copy of the tree at the commit that added the junction rule alone.

## Later design

The clock buffer, the trim and sel2 were sized again later, and the duty bench at ss now gives 2.85 ps trimmed as its worst seed (Duty-cycle detector and loop, Results, and the failure note Selector path offsets doubled by the junctions).
