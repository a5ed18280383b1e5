# CK did not settle at ss with doubled wires

## What failed

At ss with wscale 2, CK reached only 93.7 % of VDD in its shorter half period at code 0, the next CKD edge after a 2 ps shift moved -0.49 ps and the duty gain was 1.37, while at ss with wscale 1 the same cells gave 96.7 %, -0.16 ps and 1.12.

## Cause

The 28/20-fin output inverters, unchanged from the former buffer, drive 8 fF of spine with doubled wires besides ck_delay, divider stage 1 and the cross-coupled pair. CK's edge took most of the shorter half period, and its residue fed back through the drivers' gate overlap into BP and BN.

## Fix

The output inverters are 56/40 fins, the cross-coupled pair 10 fins and the interpolator 10/8 and 6/4 fins. At ss with wscale 2 the lowest swing is 96.2 %, the next CKD edge moves -0.16 ps and the duty gain is 1.13 (`signoff sim signoff/bastap.toml clock_path --corner ss --at wscale=2`, revision 0e3cca8).

## Runs

The clock path bench at ss with wscale 2 on the working tree of revision 3397343, and scratch runs of its reference and shifted decks with larger output stages (build/scratch, transistors, not kept in the project).
