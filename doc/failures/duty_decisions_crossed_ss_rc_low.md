# Duty decisions that crossed by a tenth of a millivolt

## What failed

At the crossed corner ss with R and C 10 % low, the duty bench stopped on seed 1 because the StrongARM decided down at +10.166 mV and up at +10.052 mV, and one trip point could not explain both (`make corners` on revision 14b2f7b).

## Cause

The bench of that revision placed the trip point at each run's input at the sample, with no allowance for the run's distance from its steady state. Read again through the bench's network model, the up at code 33 (SWAP clear) came from a run 0.236 mV from its steady state whose input was still rising toward +10.181 mV, and the down at code 77 (SWAP set) from a run 0.097 mV off whose input was falling toward +10.110 mV. The margins that revision 762b8dd added (0.3 times each run's error) still leave these two crossed by 0.014 mV. The comparator's decision near its trip point also follows its input common mode, the latch's start and the kick of an earlier vote. In one run of the present bench three votes at +10.252, +10.242 and +10.232 mV went up, down and up (seed 1 at ss, code 45). The bench was therefore asking the decisions to agree more closely than the comparator does. The circuit is not at fault.

## Fix

The votes of a seed may cross by up to 0.15 mV, the spread already allowed between the deck and the detector alone. A settled input inside a crossed bracket stands only beyond the trip point of the detector alone or when its run started within 0.1 mV of settled. Crossings over 0.15 mV still stop the bench.

## Runs

`DUTY_SEEDS=1 DUTY_WORKERS=1 signoff sim corners/bastap_crossed.toml duty --corner ss_rc_low` on a checkout of 14b2f7b reproduced the stop. The data files of its runs decide_33_0 and decide_77_1 (kept with its log in build/runs/trace_rclow_14b2f7b) were read with the present bench's vote_state. The present bench finished seeds 1 and 2 there (build/runs/v3_rclow, revision 6fc318e).
