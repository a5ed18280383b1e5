# Predriver delay after the make-before-break stage

## What failed

The first make-before-break output stage of predrv kept the former first two stages (2 and 4 fins) and used a 12-fin pmos pull-up over two 12-fin nmos in series. It lifted the gate crossing at ss from 0.40 V to 0.56 V and the lowest common source under PRBS7 from 0.135 V to 0.230 V. The delay from the tap line's crossing to the pair gates' crossing grew from 27.0 ps to 36.5 ps at ss, about a quarter of a UI more, and the pad's common-mode ripple was 22.5 mVpp.

## Cause

The falling output waits for the rising one, so the gates cross late in the rise instead of near its middle. The rise then sets the delay, and a 12-fin pmos behind a 4-fin stage was slow to finish it.

## Fix

The pull-up was made 20 fins, the series pull-down 14 fins on the own chain and 10 fins on the other output, and the second stage was skewed to 3 pmos and 6 nmos fins. The second stage's fall starts the rising output, while its rise only enables the bottom nmos of the other output, which must come before that output rises. The delay came down to 32.0 ps at ss (23.7 ps at tt against 19.8 ps), the crossing rose to 0.60 V and the lowest common source to 0.261 V. A 24-fin pull-up with a 3/8-fin second stage gave 31.4 ps at more power, and a 2/7-fin second stage made the rising and falling delays differ by 1.5 ps, so neither was kept. The delay stays 4 to 5 ps longer than that of the inverter stage, because the crossing near VDD comes late in the rise.

| Output stage (pull-up, stack, second stage) | Delay at ss | Gate crossing at ss | vtail_prbs_min_v at ss | cm_ripple_mvpp at ss |
|---|---|---|---|---|
| Inverter, 12/7, 4/4 (before) | 27.0 ps | 0.40 V | 0.135 V | 54.0 |
| 12, 12 + 12, 4/4 | 36.5 ps | 0.56 V | 0.230 V | 22.5 |
| 16, 12 + 12, 4/4 | 35.1 ps | 0.58 V | 0.247 V | 19.2 |
| 20, 14 + 10, 6/6 | 33.8 ps | 0.60 V | 0.259 V | 16.4 |
| 20, 14 + 10, 4/8 | 31.6 ps | 0.60 V | 0.260 V | 14.1 |
| 20, 14 + 10, 3/6 (kept) | 32.0 ps | 0.60 V | 0.261 V | 13.7 |
| 24, 14 + 10, 3/8 | 31.4 ps | 0.62 V | 0.266 V | 12.6 |

## Run

Copies of the driver bench's deck as `signoff sim signoff/bastap.toml driver --corner ss` writes it on ebbde20, with the predrv subcircuit replaced and the tap lines and pair gates of the de-emphasis transient written out, at ss (study decks in the build folder, not kept). The delay is the mean over the four MAIN edges of that transient. The kept stage was then run as the schematic with `signoff sim signoff/bastap.toml driver --corner ss --out build/runs/drv_ss`, which gave the same figures.
