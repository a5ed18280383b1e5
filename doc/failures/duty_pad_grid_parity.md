# Duty bench labelled even and odd UIs by the pad grid's phase

## What failed

With the rebuilt clock path, the duty bench at tt gave the nominal device with the reference clock's high time 4 ps longer an untrimmed mismatch of −7.88 ps, where the same case at ss gave +8.94 ps and a longer high time must lengthen the high-phase UIs. The lock codes (8 and 8) were right, and only the sign of the PRBS figure was wrong.

## Cause

The PRBS measure took the first boundary of the pad's UI grid at or after a CKD fall as an even UI. At tt the pad's crossings lie 41.6 ps after the CKD fall, 1.6 ps past a whole UI, so the 4 ps that the longer high time moves them put the grid's first boundary one UI earlier and swapped even and odd. Every mismatch seed at tt sat 1.0 to 2.5 ps past the wrap (run i3_duty_tt below), so a small further shift of the clock path could have flipped the sign of single seeds and so corrupted the mean and sigma of the 3-sigma figure.

## Fix

The PRBS run saves the main tap line. Its crossings follow the CKD edges by the selector's delay alone, so its UIs that start after a CKD rise are the high-phase UIs without doubt. The pad's transitions are matched to the tap line's by the shift that makes the two records carry transitions on the same boundaries, which fixes the driver's delay to under one pattern period, and the pad's even UIs are those of the tap line's high phase. tests/test_duty_measure.py checks the parity and sign with driver delays from 22 to 121 ps, and refuses a pad record of another pattern and short or garbled records. The rerun gave +7.88 ps for the same case and the same figures for seed 1.

## Runs

`DUTY_WORKERS=2 signoff sim signoff/bastap.toml duty --corner tt --out build/runs/i3_duty_tt` on revision 19e7459 (the sign error), and `DUTY_SEEDS=1 DUTY_WORKERS=2 ... --out build/runs/i4_duty_tt` on revision a951e2d (the fix), transistors.
