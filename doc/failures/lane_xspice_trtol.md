# Lane time points rejected beside the word source

## What failed

The lane at ff rejected 1083 of 8863 time points in a 10.4 ns setting (558 of 7871 at tt), and many accepted steps stayed below the 1.5 ps limit around the clock edges, so the bench cost 1.97 CPU s a simulated UI at ff against the limit of 1.5.

## Cause

The word source runs the logic through d_cosim behind XSPICE bridges. When a deck holds XSPICE devices, ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The transistors of the slice then had their steps cut by a truncation test eight times stricter than the default. None of the rejected points failed to converge (a larger itl4 changed nothing), and trtol in `.options` is overridden by the same rule.

## Fix

The deck sets `xtrtol=7` in its control block, which keeps the default. Every step of the lane is now the 1.5 ps limit, with no rejected point at tt, ss or ff. Over the first 5 ns at ff the far-end differential moved by at most 0.63 mV and the WCK, C2 and CK crossings by at most 0.20, 0.13 and 0.07 ps against the deck before, inside the 1 mV and 0.5 ps allowed (Lane bench, section Simulation cost).

## Runs

`signoff sim signoff/bastap.toml lane --corner C --at wscale=1` at tt, ss and ff with the fix (build/speed/full_tt4, full_ss4, full_ff4), and the 5 ns lever runs of `benches/lane.py --codes 1,22,9 --stop 5` listed with their commands in the Simulation cost table.
