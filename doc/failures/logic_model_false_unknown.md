# Duty path model reports an unknown code that is known

## What failed

The duty path model's check on its inputs reported, in the logic testbench under Icarus 13, that trim or swap was unknown after reset, at edges where both were known. The messages came at edges where the testbench released a reset, and printing the same signals in the same statement showed known values. The case results were right, but every such edge printed an error.

## Cause

`$isunknown({trim, swap})` returned true for a known concatenation of two input ports in that process. Testing each signal on its own, or adding a probe module that read the same nets, made the report go away. The cause inside Icarus was not found.

## Fix

The model tests `$isunknown(trim) || $isunknown(swap)`, and a comment says why. The testbench also declares the slices' outputs as wire arrays, not variable arrays, which removed a transient x on trim seen on the same edges.

## Run that showed it

`bash benches/logic_bench.sh` with Icarus 13.0, before the change.
