# Model's duty detector read from single-ended crossings

## What failed

The model put its two lock codes 45, 58 and 27 codes apart at tt, ss and ff (90 and 46 at tt), and at ss with doubled wires one lock sat 3 codes from the rail. On transistors the two locks of the duty bench sit within two codes of each other on average over its 16 seeds. The trim codes that the model's logic applied (68, 60 and 73, and 56 at ss with doubled wires) therefore did not describe the real loop, and the transistor lane at ss with doubled wires lost 18 mV of eye at code 56 against code 64 (study run of the lane at the model's trim).

## Cause

The model took the replica's skew from the crossings of DY alone at VDD/2 (-2.8, -8.2 and -1.1 ps, -22.5 ps at ss with doubled wires) and the UI mismatch from CKD's crossings. The StrongARM compares the RC averages of DY and DYB. DY and DYB share the replica's rise and fall asymmetry, so it cancels in their difference, and what is left of the skew is under 0.01 ps. CKD's crossing also sits up to 3.9 ps away from the split of the period that the replica and the three tap lines see.

## Fix

The duty deck of benches/model_bench.py integrates DY − DYB, duty_rc's first section and each tap line over four whole CK periods at codes 0, 56, 64, 72 and 127 with SWAP clear and at code 64 with SWAP set. A seventh run starts duty_rc out of balance to correct the short average for duty_rc's own droop. The replica's view sets both the UI mismatch and the skew, and the StrongARM offset stays at 0 (its trip point sat within 3 µV of zero at every corner in a study deck). The model's locks now coincide (67, 66 and 67 at tt, ss and ff, 65 at ss with doubled wires), as the transistor locks do on average (Model page, Duty loop against the transistor detector).

## Run

`signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/det_model_CORNER` at tt, ss and ff, and at ss with `--at wscale=2` (model, from schematic block runs), on revision 3621b57 with the changes of this fix. The transistor locks come from the duty bench of a whole sign-off run on revision 7767260. Study decks under build/study were not kept.
