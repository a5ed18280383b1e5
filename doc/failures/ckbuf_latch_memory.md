# A ratioed latch gave the clock path memory

## What failed

With the trimmed chains settled (every node at 96 % of VDD or more), the clock path bench at ss still moved the CKD edge after a 2 ps shift of a CKP edge by -0.42 ps, and the duty gain from CKP to CKD was 1.32. The chains themselves carried no memory: SP1, SP2, SN1 and SN2 moved by under 0.04 ps on the next edge.

## Cause

The memory came in at the latch. YP was pulled down by the P chain against its own pmos load, which was on until YN rose, and the cross-coupled pair took most of a half period to regenerate. An edge that came 2 ps late left the latch 2 ps less settled when the other chain fired. The 6-fin cross-coupled pair between BP and BN added a second regenerating stage, which doubled the move. Keepers and larger latch devices only brought the move to -0.25 ps.

## Fix

Each latch node now has a pull-down from its own chain and a pull-up from the other chain through an inverter (CPB, CNB), so the two never fight, and the BP and BN pair is replaced by the interpolator of failure note The ckbuf latch's lag set CK's duty. The readers of the slow falls (CPI, CNI) got 8-fin pmos, because a slow rise of CNI left it unsettled at the next disarm and carried the move on. At ss the next CKD edge then moved -0.10 ps and the duty gain was 1.08.

## Runs

The clock path bench at ss (`signoff sim signoff/bastap.toml clock_path --corner ss`) on the working trees of revisions 3397343 and 0e3cca8, and scratch runs of its reference and shifted decks with every node of ckbuf saved (build/scratch, transistors, not kept in the project).
