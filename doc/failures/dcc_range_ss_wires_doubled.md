# dcc_range run void at ss with doubled wires

## What failed

At ss with wscale 2 the dcc_range bench lost the CKD falling edges of the last codes. The measures fall_a and fall_b found no crossing after 39.9 to 40.5 ns, signoff voided the run, and the trim range, steps and nominal mismatch with doubled wires at ss are unmeasured.

## Cause

The cause was not traced. The failed measures start within a code hold of the end of the run, so either CKD stopped toggling at the top codes (wscale 2 slows the trimmed edges most at ss, where the step is largest) or the last window runs past the end of the transient.

## Fix

Not fixed here. The bench must show whether CKD still toggles at codes near 127 at ss with wscale 2, and either end the run one code hold later or report a stopped clock as a figure.

## Run

`signoff sim signoff/bastap.toml dcc_range --corner ss --at wscale=2` from `make wires`, transistors (schematic netlists of the leaf cells), revision ea2b4fb.

## Later design

With the trim built from unit banks and the later clock cells, the same run completes. On revision ff28e37 (`make wires`, doc/wires_doubled.md) dcc_range at ss with wscale 2 finds every step positive, with the largest step 1.53 ps against the 0.4 ps of the duty budget (signoff/pending, dcc_trim_wires_doubled). The bench itself was not changed.
