# Tail current sweep fails at one code

## What failed

With the post pair wired to add (the model's planted fault), the dc sweep of the post tail code at ss stopped at code 4: gmin stepping, source stepping and the transient operating point all failed, with trouble reported at node iref. With looser absolute tolerances the same sweep passed at ss and failed at tt. A loop of separate operating points over the main codes failed as well.

## Cause

ngspice's dc sweep of the whole driver falls back to gmin stepping at most codes, because each code switches whole tail segments on or off. Whether the fallback finds the next point depends on the starting point, so the failing code moves with the corner, the direction of the sweep and the tolerances.

## Fix

Each tap is swept in its own deck. A sweep that fails is run again downwards, then upwards and downwards with abstol 0.1 nA and vntol 10 µV, which are far below the microampere steps of the table. The tables of the clean driver from the first and the looser sweeps agree within 0.1 µA at ss and ff (the looser sweep failed at tt). The bench fails when all four sweeps of a tap fail.

## Run

The model bench's current decks at tt, ss and ff, on the project and on a copy with the fault patch applied.
