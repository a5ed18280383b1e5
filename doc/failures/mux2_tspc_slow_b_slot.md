# mux2_tspc B slot settles late at ss

## What failed

In the first cut of mux2_tspc, the rank 3 output settled 57 ps after the C2 rise that selects the B slot at ss, which left 7.6 ps against the next CK rise at ffe_delay. With the wire loads doubled (wscale=2) at ss the margin fell to 1.1 ps. The architecture asks for at least 15 ps at every crossing.

## Cause

The output inverter had 3 nmos and 4 pmos fins against a load of about 3 fF (5 fF with doubled wires), and the clocked inverters of the mux had 2 fins per stacked device. Node ym rose in about 28 ps (10 to 90 %) and Y followed it slowly. The B slot is the slower one because its pull-up on ym is gated by the internal SB, one inverter behind S.

## Fix

The output inverter is now 8 nmos and 12 pmos fins, the clocked inverters of the mux 6 fins per device, and the select inverter 4 and 6 fins. The buffers that drive the mux inputs grew to match. The S pin now loads its clock with about 2.0 fF at tt.

## Run that showed it

benches/mux_settle.sp at ss, and at ss with `--at wscale=2`, schematic netlists, run with `signoff sim signoff/bastap.toml mux_settle --corner ss` (and `--at wscale=2`).

After the fix, the same bench gives a B slot settle of 34.2 ps at ss (30.8 ps of margin) and 45.0 ps at ss with doubled wires (20.0 ps of margin).

## Later design

The rank 3 fix resized the cell again. SB is now a 12/16-fin inverter, the mux stacks are 10 fins (A), 18 fins (B pull-up) and 6 fins (B pull-down), and the output inverter has 14 nmos and 22 pmos fins (failure note Rank 3 into ffe_delay misses at ss with doubled wires). The present settle times are in the serializer user guide (Rank 3 settle).
