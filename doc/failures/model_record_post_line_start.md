# Model's superposition misses the post line's first edges

## What failed

With the make-before-break predriver, the model at tt stopped on its check of the live far end against the superposition, which departed by 159.3 µV with 55.4 µV allowed (`signoff sim signoff/bastap.toml lane_chosen --corner tt`, build/runs/predrv_lane_tt). The lone shifts had grown from about −0.12 ps to −0.43, −0.48 and −0.45 ps on the pre, main and post taps. The same run's parameter file gave these departures in the model binary of that revision, with the lone shifts scaled:

| Lone shifts scaled by | 0 | 0.5 | 1 | 1.5 | 3 |
|---|---|---|---|---|---|
| Departure before the fix (µV) | 35.1 | 67.4 | 159.3 | 251.0 | 379.7 |
| Departure after the fix (µV) | 6.09 | 6.09 | 6.09 | 6.06 | 5.53 |

## Cause

The superposition gave each tap line in slot 0 the bit that it carries there, and clamped the post line, which carries bit −1 in slot 0, to bit 0 of the record. The live post line carries the real bit −1, the last bit of the word before the record. In this run bit −1 was a 0, bit 0 a 1 and bit 1 a 0, so the live post line made a lone 1 in slot 1. The live far end held an edge at the start of slot 1 and moved the edge at the start of slot 2 by the lone shift, and the superposition had one unmoved edge at the start of slot 2. A dump of the edges of both sides showed no other difference on any tap, apart from the edges at the start of slot 0, which the live side records and the superposition folds into its first symbols to the same effect.

These edges lie more than the pulse record before every eye sample, where a step response repeats its last UI. That UI still climbs with the line's slow tail and jumps back within 1 ps where it repeats, so a moved edge that the other side does not move changes every sample by up to the moved fraction of that jump. The departure therefore grew with the shift. The 35 µV without a shift came from the edge in slot 1, which sits half the UI mismatch off the whole UI. At ss the bits before the record did not make the pattern, and the departure was 4.9 µV.

## Fix

The model now keeps the bit sent before the record with the record, and the superposition's post line carries it in slot 0, as the live line does. Both sides then have the same edges with the same shifts. No tolerance or shift was changed. A test builds the model with the former clamp planted in a copy of its source, and that model stops on a record with a lone post bit at its start and a lone shift of −0.5 ps, while the model of this revision agrees within 1 µV.

## Run

The model binary of revision f2b859c, and of the fix, on build/runs/predrv_lane_tt/spec/lane_chosen/tt/model/model.parameters with the lone shifts scaled (outside signoff). The edges were dumped from a copy of the model of revision f2b859c built with a dump of both edge lists. After the fix, `signoff sim signoff/bastap.toml model --corner tt --out build/runs/model_tt` and `--corner ss --out build/runs/model_ss` departed by 6.09 and 2.78 µV, the latter on a parameter file that gave 4.87 µV in the model binary of revision f2b859c.
