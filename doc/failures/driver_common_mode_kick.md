# Pad common mode at tt and ff behind the make-before-break predriver

## What failed

The make-before-break predriver took the pad's common-mode ripple under PRBS7 from 54.0 to 13.7 mVpp at ss, but only from 63.4 to 23.8 mVpp at tt and from 67.4 to 31.0 mVpp at ff, against an aim of 20 mVpp.

## Cause

The common mode no longer follows a collapsing tail. It now moves at each gate edge, rising by 12 to 16 mV while the leading gate rises and falling 4 to 8 mV below its level when the other gate follows (tt). The rising gate leads the falling one by several picoseconds, so the charge that its gate-to-drain capacitance pushes into one pad is most likely not met at the same moment by the charge that the falling gate pulls from the other pad. The common source also rises by up to 0.05 V at tt while both devices are on, and falls back below its static value after the edge. This account fits the waveforms, but the two parts were not separated by a run. The edges are fastest at ff, where the ripple is largest.

## Attempts

| Output stage (pull-up, stack, second stage) | tt | ss |
|---|---|---|
| 20, 14 + 10, 3/6 (kept) | 23.8 | 13.7 |
| 20, 16 + 14, 3/6, a faster fall once enabled | 25.1 | not run |
| 16, 12 + 12, 3/6, a slower rise | 25.6 | not run |
| 20, 14 + 10, 3/6 with a 3-fin nmos beside each stack, so the fall starts early | 29.9 | 19.7 |

A lower crossing through the 3-fin bypass made the ripple larger, and so did stronger or weaker devices in the stage. The ripple is not set by the crossing alone, and it was not brought under 20 mVpp at tt or ff by sizing. It stays open.

## Run

Copies of the driver bench's deck as `signoff sim signoff/bastap.toml driver --corner CORNER` writes it on ebbde20, with the predrv subcircuit replaced and the PRBS7 gates, tails and pads written out (study decks in the build folder, not kept). The kept stage was then run as the schematic with `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/drv_CORNER` at tt, ss and ff.
