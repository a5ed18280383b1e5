# Return loss lost to the pair junctions

## What failed

Once every device carried its source and drain junctions, the driver bench's return loss fell from 14.0, 12.9 and 14.8 dB to 11.2, 10.3 and 12.0 dB at tt, ss and ff, and to 9.99 dB at ss with wires doubled, below the 10 dB limit.

## Cause

Fourteen pair units of 192 fins hang on each pad, 2688 drain fins a side. The junction rule adds 31 aF to each drain fin at mid-rail, about 80 fF a side on top of the 150 fF of pad. With pairs of one fin the bench reads 16.0 dB at tt, 14.6 dB at ss and 14.1 dB at ss with wires doubled, so the pad sets the ceiling and the pairs use the rest.

## Fix

The pair devices were halved to 96 fins, which carry 1 mA at 0.42 V of gate drive at ss, and the predriver shrank with them. With the tail gate capacitors that came later, return loss is now 13.3, 12.3 and 14.1 dB at tt, ss and ff, and 11.9 dB at ss with wires doubled. Smaller pairs were tried as well:

| Pair fins | Predriver stages (fins) | Return loss at ss (dB) | Swing at main 31, ss (mVppd) | Static common source at ss (V) |
|---|---|---|---|---|
| 192 | 2, 6, 18/12 | 10.3 | 389 | 0.315 |
| 128 | 2, 5, 16/7 | 11.5 | 382 | 0.276 |
| 112 | 2, 4, 14/6 | 11.8 | 379 | 0.262 |
| 96 | 2, 4, 12/6 | 12.1 | 375 | 0.243 |
| 80 | 2, 3, 10/4 | 12.4 | 369 | 0.221 |
| 64 | 2, 6, 18/12 | 12.9 | 356 | 0.188 |

Below 96 fins the common source drops toward the knee of the tail units (their current falls by 7 % from 0.3 V to 0.2 V at ss), so the swing and the headroom go faster than the return loss improves. Tail units of 16 and 24 fins (with the bias diode scaled alike) cut that loss only to 5.5 and 5.4 % and were not kept. The aim of 14 dB at every corner cannot be met with 150 fF of pad at ss, where the pad alone leaves 14.6 dB.

## Run

The driver bench (benches/driver.sp) on the schematic netlists at tt, ss and ff, `signoff sim signoff/bastap.toml driver --corner CORNER`, and copies of its deck with the pair and predriver fins edited for the sweep (study decks in the build folder, not kept).
