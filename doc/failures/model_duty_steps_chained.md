# Duty steps chained in one transient

## What failed

To cut the cost of the model's duty deck, the trim codes and SWAP were stepped in one transient from zero: code 64, then 56, 72, 64 with SWAP set, 0 and 127, each applied 120 ps before its window of four CK periods, with the probe run at code 64 on its own. At tt the figures held within 0.004 ps, but at ss with doubled wires the replica's gain fell from 3.39 to 2.48, replica_skew_ps moved from 0.003 to −0.308 ps, tap_difference_ps from 0.066 to −0.231 ps and mismatch_code64_ps by 0.057 ps. At plain ss tap_difference_ps moved by 0.11 ps. The trim step fell by 0.017 ps a code at ss with doubled wires.

## Cause

The replica's average carries part of duty_rc's state, and the bench takes the leak from two runs that differ only in where duty_rc starts. That correction is linear, and it holds between windows whose duty_rc states came the same way from the start. Chained, each window's state came from the steps before it, and the correction left a different share of it in each settled average, so the slope between codes 56 and 72 and the views at code 64 moved. CKD itself needs more than 120 ps after a large code step: at ss with doubled wires, code 0 read −21.65 ps 120 ps after the step from 64 and −22.34 ps after 280 ps, against −22.32 ps in a run from zero at code 0, which has settled by 360 ps. After the step to 127, CKD drifted by another 0.15 ps over the next 1.6 ns.

## Fix

Every code and SWAP value starts its own run from zero again. The runs settle for 520 ps instead of 680 ps, and each stops 10 ps after its last reading, three CK periods after the settling where CKD alone is read. At ss with doubled wires a settling of 520 ps moved mismatch_code64_ps and tap_difference_ps by less than 0.001 ps, and 360 ps moved them by 0.037 and 0.050 ps.

## Runs

The chained deck in `signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/b1_model_CORNER` (and `--corner ss --at wscale=2 --out build/runs/b1_model_ss_w2`) on revision 441b35e, against the runs of revision 3c7d29a in build/runs/b0_model_CORNER. The settling times and the CKD readings after a code step came from copies of the duty deck run with plain ngspice on the corner files of those runs (not kept).
