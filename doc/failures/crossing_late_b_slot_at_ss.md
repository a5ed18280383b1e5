# E and O reach ffe_delay too late at ss

## What failed

In the crossing bench at ss, a falling E or O in a B slot of rank 3 arrived 64 to 66 ps after CK rose, 14.0 ps before L1E and L1O close. The latches need about 17 ps from D to Q, so 5 of 28 changes were not passed until the latches opened again, and 4 of 48 PRE bits were wrong. With the wires doubled at ss the same edge arrived 0.3 ps after the closing CK rise, 15 changes were missed and 5 bits were wrong. Every other change at ss arrived 50 to 56 ps after CK rose, which still left the L1E output only 8.5 ps before the CK rise that PRE reads it on.

## Cause

E and O follow CK by the stage 1 divider delay (31 ps to a falling C2 edge and 36 ps to a rising one at ss) plus the rank 3 mux delay, while L1E and L1O close on the next CK rise with no delay of their own. The falling B-slot edge is the slowest because the mux's B pull-up and A pull-down both switch on the SB that the cell makes from C2, one inverter late, so the two branches fight until SB falls. The block benches of ffe_delay and of the serializer had assumed 28 to 55 ps and a 15 ps divider delay.

## Fix

Every latch and selector of ffe_delay now runs on CKD and CKBD, made by the new cell ck_delay from CK and CKB with two inverters per phase (11.8, 15.3 and 20.3 ps at ff, tt and ss). The capture edge follows the serializer delay over the corners, and the taps stay aligned because the whole stage moves together. The duty replica must be clocked from CKD and CKBD as well.

This fixes every corner but ss with doubled wires. There the falling B-slot edge arrives only 23.3 ps before CKD rises, and the L1E output still settles 7.9 ps after it. Removing the fight in the rank 3 B slot by giving rank 3 a complementary C2 from stage 1 is still needed, and it falls in another block.

## Run

The failure was shown by bench crossing at ss and at ss with `--at wscale=2`, schematic netlists, run with `signoff sim signoff/bastap.toml crossing`.

The fix was checked with the crossing bench, which times every figure against CKD, from transistors at tt, ss, ff, and at ss with `--at wscale=2`. The worst L1E setup is 15.5 ps at ss and the worst hold is 17.5 ps at ff, with no wrong bit. At ss with doubled wires the L1E setup is -7.9 ps, 3 changes miss their latch and 4 of 48 bits are wrong. The figures of every corner are in the ffe_delay user guide, section Crossing results. Bench ffe_delay at tt with ck_delay gives no order error and a tap skew of 0.27 ps.

## Later design

The fight in the rank 3 B slot was later removed by resizing mux2_tspc and the divider's output buffer, together with a faster latch_hr and a 7 fF load in ck_delay (failure note Rank 3 into ffe_delay misses at ss with doubled wires). ck_delay's delays above belong to its first cut.
