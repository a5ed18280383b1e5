# Trimmed UI mismatch over 3 ps at ss

## What failed

In a duty bench run at ss that stopped at seed 11 (a decision left unresolved, since handled), three of the twelve seeds that finished kept more than 3 ps of UI mismatch after the trim: 3.16 ps (seed 7), 4.20 ps (seed 8) and 2.96 ps (seed 9). Seed 8 had 1.46 ps at code 64 and the loop moved it to code 72, away from zero.

## Cause

The double lock cancels what the swap inverts: the replica's rise and fall skew and the comparator's offset. It does not cancel the difference between the two clock paths of a selector, the A path that passes its input while CKD is high and the B path that passes the other while CKD is low. With delays d from the CKD edge to the output, the loop settles the CKD high time at half a period plus half the difference of (dA rise + dA fall) and (dB rise + dB fall) of the replica. The MAIN tap has its own such difference, from its own devices, and the even/odd mismatch at the pad follows the tap's, not the replica's. Each path runs through 3-fin inverters and 4-fin transmission gates, whose threshold offsets are 15 to 17 mV at one sigma. The trimmed figures of the twelve seeds have a standard deviation of about 2 ps at ss (the PRBS pattern's share included), well over the 1.2 ps at three sigma that the duty budget allows for the selectors and their clock wiring.

## Fix

Not built. Enlarging the transmission gates and input inverters of sel2 by four halves the random part, at the cost of load on the latches and on CKD, and the same cell is used for the replica and the taps so that their systematic parts still match. The crossing margins must be rerun after such a change.

## Run that showed it

`signoff sim signoff/bastap.toml duty --corner ss` (build/duty/duty_ss, transistors with threshold mismatch), the run before the decision time-out was lengthened.
