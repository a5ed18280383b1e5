# The ckbuf latch's lag set CK's duty

## What failed

With the P chain timing CK's fall and the N chain CK's rise, a NOR latch joined them and CK and CKB were buffered from its outputs. At code 64 the UI mismatch at CK was -18.3 ps at ss and -9.7 ps at ff. A latch of two nmos pull-downs and cross-coupled pmos loads, CK buffered from one node and CKB from the other, still gave -9.8 ps at ss and -6.1 ps at ff.

## Cause

In both latches one node follows the chain that fires and the other follows one stage later, through the latch's own feedback. CK took its rise from the late node and its fall from the early one, so its high time lost about one gate delay, which also changes with the corner.

## Fix

The output stage interpolates. BP is driven by an inverter on YP (10/8 fins) and, in parallel, by an inverter on YNI (6/4 fins), the inverse of YN one stage later, and BN the same way, so both CK edges see the same mix of an early and a late input. The weight of the later input sets CK's duty at code 64. With 6/4 fins the UI mismatch at CKD at code 64 is -0.13, +0.19 and +1.25 ps at ff, tt and ss (trim_weights on the working tree of revision 0e3cca8).

## Runs

Scratch decks as for failure note One trimmed chain from CKP was slow and spread over corners, and the clock path bench with the latch variants substituted into its netlist (build/scratch, transistors, not kept in the project).
