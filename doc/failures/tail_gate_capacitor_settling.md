# Slow bias settling after the tail gate capacitors

## What failed

With 24 fF on every tail gate, a code step of the driver from all zero to pre 1, main 22 and post 9 pulled VB from 0.353 V down to 0.079 V at tt, and VB took 71 ns to come back within 1 mV (the differential output 73 ns to come within 1 %). The bring-up waits 64 word clocks (82 ns) after it writes the taps, so the margin was small. Without the gate capacitors the same step settled in 17 ns.

## Cause

A tail unit that is switched on charges its gate capacitor from VB, and the charge of 32 units (0.85 pF) is far more than the 200 fF of the bias filter holds. VB then recovers through the 10 kΩ filter resistor into all the capacitance that is now on it.

## Fix

The filter resistor was lowered to 5 kΩ·rscale. The step now settles within 1 % in 43 ns at tt and 51 ns at ss, and the ripple figures moved by less than 5 %. Lowering it also halves the drop of the gates' own leakage across it, which had cost 1 % of tail current at ss and 125 °C. A code switch of 16 fins with 1.27 pF on VB in place of the gate capacitors settled in 59 ns but left 1.9 mV of gate ripple over a UI, so it was not kept. A 2.5 kΩ resistor settled in 28 ns at tt and was not needed.

## Run

A transient of ffe_driver alone with static taps and the codes stepped at 1 ns, 200 ns long, at tt and ss, reading the last time that VB left 1 mV and the output 1 % of their final values (a study deck in the build folder, not kept).
