# Instance multiplier ignored by the kit devices

## What failed

A subcircuit instance with m=4 carried four times the current of its ideal resistor but only one times the current of its nmos_lvt device (2.04 mA against 2.17 mA expected at tt). The tail DACs and the tap units could not be scaled by an instance multiplier as first planned.

## Cause

ngspice passes m from an X line to the elements inside, but the OSDI build of the BSIM-CMG devices does not apply it. The device's own m does work: nfin=8 with m=5 carries the same current as nfin=40 to within 1e-5.

## Fix

spice/ffe_driver.sp repeats each predriver, pair and tail unit as separate instances (8, 4 and 2 predriver and pair units for main, post and pre, and 31, 15 and 7 tail units). Leaf cells use the device m only.

## Run

A two-line check deck simulated at tt through `signoff sim` with the schematic flow. It is not kept in the project.

## Later design

spice/ffe_driver.sp now places each tap's predriver and pair units, and each tail DAC bit, as one instance whose units parameter sets every device's m, which is exact for identical units in parallel and saves devices. The instance m is still not used.
