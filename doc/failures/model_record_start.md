# Model's live far end off by a constant

## What failed

The live far end of the model differed from the superposition on the same bits by a constant 106 mV, then by 0.11 mV, and the first live eye was fully closed.

## Cause

Three faults in the start of the live record. The record was started on a WCK edge, where a slot edge of the post line changes in the same time step, so the edge was both held and recorded. After that was moved, the record started half a word early, and the edges before slot 0 were superposed against a prefix that the bit record did not share. The eye bits of the live run were also taken before the live record was loaded, so they belonged to the search record.

## Fix

The live record starts in the middle of the last slot before its first word, so every earlier edge is folded into the held line values and the prefix is the same as the bit record's. The eye bits are taken after the record is loaded. The bit record holds one word more than the eye bits, because the last eye bits depend on later bits through the precursors. The check stays in the model, with a tolerance of 50 µV for the femtosecond rounding of edge times.

## Run

The model binary on a parameter file from a tt block run, outside signoff.
