# Latch complement one stage late

## What failed

In the first cut of latch_hr, QB came from an inverter after Q. At tt, E to Q took 19 ps and E to QB 29 ps. The complement path of every selector reads QB in the phase after the latch opens, so at ss, where the stage delays grow by about half, QB would have settled after the selecting edge.

## Cause

QB was three stages from D (input stage, Q inverter, QB inverter) while the storage node already had the complement polarity one stage from D.

## Fix

QB is now the storage node itself, loaded by one selector input only, and the separate QB inverter is gone. The input stage later became an inverter and a transmission gate. At tt, E to QB is 7.1 ps and E to Q is 12.8 ps.

## Run

A short transient of the ffe_delay level at tt with a single E step (schematic netlists), measuring E to Q and E to QB of L1E. The deck was a scratch deck and is not kept in the project.
