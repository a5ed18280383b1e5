# Duty decisions taken before the clock settled

## What failed

Each decision run started the clock path from its operating point and fired the StrongARM 3 CK periods and 30 ps later. The replica's last period before the sample gave the run's settled input, but CKD was still settling then. At ss the nominal device's lock came out at 69 where the settled clock gives 66 (design review U3).

## Cause

ckbuf, dcc_trim and ck_delay start from their DC operating point, and CKD's high-minus-low time takes several periods to reach its periodic value. For the nominal device at ss and code 64 it is +1.320 ps in the third period, +1.423 ps in the eighth and +1.438 ps in the sixteenth. For seed 1 it is +2.963, +3.055 and +3.091 ps. The third period is 0.12 to 0.13 ps short for both, and DY follows it.

## Fix

WCK first fires 8 CK periods and 30 ps after the start, when CKD lies within 0.04 ps of its value in the sixteenth period. The decision is the logic's majority of three votes (doc/duty.md, Decisions). With the settled clock the nominal device locks at 66 with both SWAP values at ss.

## Runs

`DUTY_SETTLING=nominal signoff sim signoff/bastap.toml duty --corner ss --out build/runs/settle_nominal_ss` and `DUTY_SETTLING=1 ... --out build/runs/settle_seed1_ss` on revision 6fc318e (transistors, seed 1 with threshold mismatch), and `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/v3_ss` on 6fc318e for the locks.
