# Varactor bit 0 weighed a quarter of bit 1

## What failed

With bit b built as 2^(b-1) varactor fins on each node of a chain and bit 0 as one fin on the first node, trim_weights at ff gave bit 0 0.055 ps against 0.242 ps for bit 1, and 0.064 against 0.213 ps at ss. Bits 1 to 6 were binary within 4 %.

## Cause

A fin on the first node of a chain (SP1, SN1) moves the edge about 0.3 times as much as a fin on the second (SP2, SN2). The stage that reads the slow rise of the first node switches earlier in that rise than the inverter that reads the slow fall of the second, so less of the first node's time constant reaches the edge. Bits 1 to 6 put equal fins on both nodes and stay binary.

## Fix

Bit 0 is two fins on the first node alone. trim_weights then gives bit 0 0.130 ps against 0.264 ps for bit 1 at tt, 0.122 against 0.293 ps at ff and 0.156 against 0.265 ps at ss, with the resistors at 1.25 kΩ.

## Runs

`signoff sim signoff/bastap.toml trim_weights --corner CORNER` at ff, ss and tt on the working trees of revisions 3397343 and 0e3cca8.
