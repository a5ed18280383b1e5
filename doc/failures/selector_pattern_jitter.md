# Selector delay that depends on the data pattern

## What failed

With clocked-inverter (stacked) branches in sel2, the delay from CK to the tap varied from 22.3 to 26.9 ps over the transitions of PRBS7 at ss. The three taps moved together, so tap_skew_ps stayed below 0.05 ps, but the 4.6 ps spread would close the far-end eye by about 0.1 UI. PRE and PREB also crossed up to 1.7 ps apart.

## Cause

The node between the data device and the clock device of each stacked branch keeps a charge that depends on the previous bits. When the branch is enabled, that charge is shared with the output node, so the edge moves with the pattern.

## Fix

Each branch is now an inverter on the input followed by a transmission gate. The inverter output is always driven, so the branch carries no history. The spread fell to 0.52 ps and the complement skew to 0.36 ps at ss, and the clock-to-tap delay fell from about 25 ps to 21.9 ps.

## Run

Bench ffe_delay at ss (transistors, schematic netlists), first run of 66 cycles, with the delay of every transition printed from a copy of the deck.
