# Selector path offsets doubled by the junctions

## What failed

With the junction rule, the duty bench at ss gave a worst trimmed UI mismatch of 4.58 ps (limit 3 ps), and 4.66 ps after the clock buffer and the trim had been fixed (see the failure notes on the clock buffer's rise and the trim step after the junctions). The trimmed figures had a standard deviation of 1.74 ps over the sixteen seeds, against 1.21 ps before the rule, and a mean of 0.97 ps.

## Cause

The trimmed residual is the difference between MAIN's and the replica's A-path against B-path clock delays, which the double lock cannot cancel. The pass gates of sel2 drive M and MB, which now carry about 0.5 fF of drain junction from the four 4-fin pass gates, so the threshold offsets of the pass gates and the input inverters move the slower edges further. The selector path mismatch study at ss gave 1.00 ps at one sigma for one sel2 (0.73 ps before the rule), or 1.41 ps for MAIN and the replica together.

The mean of the trimmed figures is a second part. It fell from 0.91 to 0.66 ps when ck_delay's first-stage load went from 8 to 7 fF, and in three seeds at ss a load of 4.5 fF took a further 0.7 ps off each trimmed figure at the same applied codes (see the failure note on ck_delay's duty gain).

## Fix

The input inverters of sel2 are 6 fins and the pass gates 8 fins, which brings one cell to 0.47 ps at one sigma at ss (0.67 ps for the pair). The worst trimmed seed at ss fell from 4.66 to 3.06 ps with ck_delay at 8 fF and to 2.85 ps with ck_delay at 7 fF. The CKD load grows from about 187 to 251 fins of gate a phase, counted with the 16-fin latches.

## Runs

- `.venv/bin/python benches/sel2_path_study.py --header build/runs/duty1_ss/spec/duty/ss/header.spice --netlist build/runs/duty1_ss/spec/duty/ss/cells.spice --scales 1` (and 2), transistors.
- `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/duty1_ss` (and duty2_ss, duty3_ss), and `DUTY_SEEDS=7,9,2` with ck_delay's load at 4.5 fF in a scratch netlist (build/runs/e1_ss).
