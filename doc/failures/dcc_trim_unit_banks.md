# Duty trim built from unit cells stopped the clock

## What failed

The first seven-bit trim built each bit from 2^i identical unit cells (a 45 aF capacitor, a 1-fin switch and a wire of 0.15 fF a unit), so that the bits were binary by construction. At tt CK stopped toggling and stayed near 0.65 V, while ff still ran.

## Cause

An off unit leaves its 45 aF in series with the 0.15 fF wire of its switch node, which still loads the skewed node with 35 aF. Every unit did so, and with 127 units a bank the skewed nodes carried about 5 fF more than before. Behind the 6 kΩ pull-up the time constant grew to about a half period, so the skewed stages no longer switched at tt.

## Fix

The bits went back to one capacitor and one switch node each, with the capacitors sized so that C²/(C + 0.15 fF) is binary at ss (cscale 1.1), where the step limit applies. At tt and ff the upper bits are then slightly heavier than binary, which makes their steps larger but never backward. The values were then trimmed from the per-bit weights that dcc_range fits at ss.

## Run that showed it

A private transient of clkgen, ffe_delay and the detector at code 64 and tt (CK stuck high from 0.6 ns on).

## Later design

With junction areas on every device the single capacitors of the upper bits lost weight to their switch junctions, and the trim stepped backward at code 64. Bits 4, 5 and 6 are now built from 1, 2 and 4 equal units of 313.2 aF·cscale, each with its own 2-fin switch and switch node, which is seven units a bank against the 127 that stopped the clock (failure note Duty trim step backward at code 64 with the junctions). Bits 0 to 3 keep one capacitor each.
