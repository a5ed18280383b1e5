# Duty trim not monotonic with junction areas

## What failed

Once every device carried source and drain junction area and perimeter, the dcc_range bench found the UI mismatch at CKD falling from code 63 to code 64, by 0.33 ps at tt, 0.555 ps at ss and -40 °C and 0.24 ps at ff with 125 °C and 0.665 V. At ss and -40 °C the largest step is 0.49 ps, over the 0.4 ps of the duty budget. Smaller falls sit at the other carries of the upper bits (31 to 32 and 95 to 96). Before the junction areas, every step was positive at tt, ss and ff. With the wires doubled at tt the steps are all positive again, but the one from 63 to 64 grows to 1.135 ps, against 0.4 ps in the duty budget.

## Cause

A bit adds C²/(C + Cnode) when its switch closes, where Cnode is everything else on the switch node. The bit capacitors were sized for a node that carries only its 0.15 fF wire load. The switch's drain junction now adds to Cnode, so the weights are no longer binary, and the MSB falls short of the six lower bits together. Why the doubled wires turn the MSB error the other way was not studied.

## Fix

Not fixed here. The bit capacitors of dcc_trim must be sized again against the wire load plus the switch junction, and checked with the dcc_range bench at tt, ss and ff and at the crossed corners. The trim_weights bench gives the single-bit weights in under a minute a corner.

## Run

The tt figures come from revision ea2b4fb and those of the crossed corners from revision 75628fe, which also holds the later ck_delay, div2_tspc and latch_hr. `signoff sim signoff/bastap.toml dcc_range` at `--corner tt --at wscale=1` and `--at wscale=2` from `make wires`, and at `--corner ss --at temp=-40` and `--corner ff --at vdd=0.665 --at temp=125` from `make corners`, transistors (schematic netlists of the leaf cells) after the junction areas were added.

## Later design

The fix was built later. Bits 4 to 6 are 1, 2 and 4 equal units with their own switch nodes, and bits 0 to 3 were sized again against the wire and a 1-fin junction (failure note Duty trim step backward at code 64 with the junctions). dcc_range then finds every step positive at tt, ss and ff.
