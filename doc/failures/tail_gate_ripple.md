# Tail gate ripple behind the code switch

## What failed

Under PRBS7 at the lane's codes (pre 1, main 22, post 9) at tt, VB rippled by 3.3 mV peak to peak, but the gate of a tail unit behind its code switch rippled by 28 mV peak to peak, and by 7.6 mV averaged over one UI. With 12.8 % of tail current a millivolt of gate at tt (VB moved 0.78 mV for 1 % more IREF), that is several percent of pattern-dependent tail current.

## Cause

Each data edge pulls the common source of the tap down by up to 0.13 V, and the drain-to-gate capacitance of the 40 tail fins a unit couples it onto the gate. The gate reaches VB only through its 2-fin code switch, whose time constant with the gate is longer than an edge, so VB's 200 fF filter does not hold the gate.

## Fix

Each tail unit carries 24 fF·cscale from its gate to VSS, about nine times the gate's own capacitance (about 2.7 fF, fitted from the ripples below). The gate ripple is now 2.4 mV peak to peak and 0.65 mV over a UI at tt (0.72 and 0.60 mV at ss and ff), and VB ripples by 0.48 mV. On the main tap's largest unit, gate capacitors of 4, 8 and 16 fF gave 10.7, 6.7 and 3.8 mV peak to peak at tt. With 16 fF on the gates, 100 and 200 fF more on VB cut VB's ripple from 0.73 to 0.59 and 0.49 mV but left the gate ripple over a UI at 0.78 to 0.82 mV, so no capacitor was added on VB.

## Run

The driver bench's PRBS7 transient at tt, ss and ff, `signoff sim signoff/bastap.toml driver --corner CORNER`, and copies of its deck with the capacitors edited for the sweep (study decks in the build folder, not kept).
