# Duty mismatch over 3 ps at three sigma at ss

## What failed

With pre and post on and decisions on a settled clock, the 16 seeds at ss give a trimmed mean of -0.22 ps and a sample standard deviation of 1.12 ps, so |mean| + 3 sigma is 3.58 ps against 3 ps (row duty_mismatch_3sigma). The worst seed passes (seed 7, 2.10 ps). At tt and ff the figure is 2.27 and 1.55 ps.

## Cause

The double lock cancels only what the swap inverts, so each selector's own clock-path mismatch that the replica does not share stays in the trimmed figure. With pre and post on, the PRE and POST selectors add their own share. The spread at ss is about the same as that of the main tap alone on 762b8dd (1.12 ps), while the mean moved from +0.64 to -0.22 ps with the settled clock.

## Fix

None in the bench. The row stays failed at ss until the selectors' own clock paths are matched more closely or the clock path's duty gain at ss falls.

## Runs

`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/v3_ss` on revision 6fc318e, transistors with threshold mismatch.

## Later design

The clock path was rebuilt (ckbuf, dcc_trim and ck_delay settle within each half period, with a duty gain near 1) and sel2's branch devices and output inverters were doubled (failure note Duty 3-sigma at ss on the new clock path). The CI run of revision df6e65b meets the row at tt, ss and ff (README, Results).
