# make lane exits 2 after a good run

## What failed

`make lane` printed every figure of the lane at tt and then exited 2, with the project's own row model_agreement_wires_doubled reported as not measured.

## Cause

`signoff sim` judges every row of a bench at the one point that it runs, whatever the row's own corners and `at`. The row read lane.model_error_wires_doubled_pct, a name that the lane printed only with wscale 2, so a run at tt with wscale 1 could not measure it.

## Fix

The lane now prints its model comparison as model_error_pct at every wire scale, and the row reads that name at ss with wscale 2. With wscale other than 1 the lane runs the chosen codes alone, so the figure then compares that one setting, as the row's about text says. A bench entry of its own for the doubled-wire comparison was not taken, because CI would then run the lane at ss with wscale 2 twice. tests/test_lane.py checks that model_error_pct is the only model comparison at wscale 1, 2 and 3, with known answers that differ between one and three settings. The whole `make lane` was not run after the change.
