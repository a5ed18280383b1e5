# Echoes of the line in the model's tap pulses

## What failed

Two first cuts of the pulse bench behind the real selectors gave pulses that the line's own echo had spoiled.

- One transient held all six tap pulses (each tap in its A and B slot) 1.28 ns apart, after a quiet window. The post pulse in its A slot kept 1.8 % of its peak at the end of its 1 ns record at tt, and the bench stopped on its 1 % settling check.
- With the far-end pulse record run until its tail fell below 0.1 % of its peak, the far-end deck, which drove the line from an ideal source at the pad, gave a bump of about 1 % of the peak at 3.6 ns on the 14 dB line, so the record ran to the end of that bump.

## Cause

The far end's 150 fF sends part of every pulse back to the pad about 2.4 ns later (2 × 1.2 ns of line). In the single transient, the echo of the main pulse, the largest, landed in the record of the post pulse two windows later. In the far-end deck, an ideal source at the pad reflects the returning wave whole, where the driver's 50 Ω termination absorbs most of it, so the echo reached the far end again at 3.6 ns far larger than on the board. The former 79-UI record ended at 3.16 ns, before that echo, and so never showed it.

## Fix

Each tap and slot is pulsed in its own transient of 1.56 ns, which ends before its own echo returns to the pad. The far-end deck drives each line from the Norton equivalent of its pad: the current into the line, which the pulse run senses, plus what the pad's own conductance and capacitance draw, into that conductance and capacitance. The pad follows its record for the first nanosecond and then terminates the line as the driver does. The pad's conductance and capacitance come from an .ac run of the driver without the line at 6.25 GHz (49.2 Ω and 238 fF a side at tt). A test compares the far end of a 1 ns pad record with one run of a linear pad, the whole line and the far end, through the echo at 3.6 ns.

## Run

Study runs of the block decks of benches/model_bench.py at tt, outside signoff, on revision 3621b57 with the changes of this work, with the corner header and cell netlist that signoff had written for an earlier tt model run. The fixed bench is in the model runs of the model user guide's Results.
