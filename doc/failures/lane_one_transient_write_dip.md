# Lane settings after a tap write unsettled on the former driver

## What failed

The first runs of the three settings in one transient, on the driver whose tail units were switched at their gates, failed the settling check in every setting after a write. The far-end termination's current moved by 3.04 % and 4.30 % over the windows of settings 2 and 3 at tt, and by 5.28 % and 3.56 % at ss, against the limit of 1 %. Their eyes read 83.1 and 81.1 mV at tt, where the model gave 89.2 and 85.3 mV. The chosen setting, before any write, settled within 0.35 % at tt and 0.71 % at ss.

## Cause

A tap write on that driver pulled VB down while the newly switched tail units charged their gate capacitors, and the output took 20 to 29 ns to settle within 1 % (doc/failures/tail_bias_code_step.md). The windows of settings 2 and 3 started about 7.5 ns after their writes, inside that recovery.

## Fix

The one-transient lane waits for the driver whose tail units switch at their sources, so that their gates stay on VB through a write. On that driver the same schedule settled within 0.49 % in every window at tt and ss (see the lane page, Results of the one transient).

## Run

`benches/lane.py --codes 1,22,9 --codes 0,22,10 --codes 2,20,8 --trim 69` at tt and `--codes 2,21,9 --codes 0,22,10 --codes 2,20,8 --trim 70` at ss, under the environment of `signoff sim signoff/bastap.toml model --corner CORNER` (build/runs/dev_tt and build/runs/dev_ss, windows from 10.60, 24.56 and 38.52 ns at tt with a stated record of 150 UI), with the deck of revision b874461.
