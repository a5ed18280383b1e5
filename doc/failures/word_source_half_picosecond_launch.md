# Word source stops on a half-picosecond launch

## What failed

With the word drive fitted to the kit's BUFx2, the word source check stopped at ss and at ff with "Timestep too small" (at 8.45 ns at ss and at 8.52 ns at ff, a time step of about 1e-24 s). The drive comparison and the tt run were not affected.

## Cause

The launch that d_cosim received was the flow's launch delay less the stand-in's lag, 565 − 3.5 ps at ss and 120 + 5.5 ps at ff. Icarus runs the word in steps of 1 ps, and a delay that ends on half a picosecond stopped the transient. At ff, lags of −5.4, −5.6, −5 and −6 ps ran through and −5.5 ps did not. At ss, 3 and 4 ps ran through and 3.5 ps did not. Running the same deck with the lane's transient settings (1.5 ps step limit and xtrtol 7) also ran through.

## Fix

The lag in benches/word_source.sp is rounded to whole picoseconds (4, −2 and −6 ps at ss, tt and ff), so the word reaches the rank 0 pin within 0.5 ps of the 16 ps that the launch delays allow.

## Run that showed it

`signoff sim signoff/bastap.toml word_source_check --corner ss` and `--corner ff` (kit cells from the PDK netlist), and the same decks run directly in ngspice 45 with the lag changed.
