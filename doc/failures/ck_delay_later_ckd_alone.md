# A later CKD alone does not lift L1E at ss with doubled wires

## What failed

With the former ck_delay (two inverters a phase, 7 fF·cscale on the first stage's output) the crossing at ss with wires doubled gave 13.15 ps of L1E setup against the 15 ps of the timing budget. Raising the load to 10 fF·cscale made CKD 2.3 ps later (ckd_delay_ps 32.69 to 35.01 ps), but the L1E setup rose by only 0.54 ps to 13.69 ps and the L1O setup by 1.48 ps to 14.93 ps.

## Cause

E reaches L1E a few picoseconds before CKD falls to open it, so the L1E setup there is CKD's shortest low time less the delay from that CKD fall to L1E. The later CKD cut that delay from 24.3 to 22.8 ps, because E now came 6.5 ps ahead of the opening instead of 3.4 ps. The heavier load on the unsettled node took most of it back. CK's low time was 38.4 ps in every cycle, but the former cell spread CKD's low time over 37.3 to 39.3 ps with the data pattern, and the 10 fF load widened that to 36.3 to 38.8 ps. Its 20 to 80 % edges grew from 18 to 20 ps.

## Fix

ck_delay now has four inverters a phase, each settled within its half period at ss (ffe_delay user guide, Delayed clock). The table compares the cells at ss with doubled wires.

| Cell | ckd_delay_ps | CKD edge, 20 to 80 % (ps) | CKD low time (ps) | CKD fall to L1E (ps) | L1E / L1O setup (ps) |
|---|---|---|---|---|---|
| Former, 7 fF | 32.69 | 17.9 to 18.5 | 37.3 to 39.3 | 24.3 | 13.15 / 13.45 |
| Former, 10 fF | 35.01 | 20.0 to 20.6 | 36.3 to 38.8 | 22.8 | 13.69 / 14.93 |
| Four stages, 13/9, 12/8 and 24/17 fins after the first, 3 fF | 38.42 | 15.9 to 16.3 | 38.0 to 39.5 | 21.4 | 16.65 / 18.64 |
| Four stages, 12/8, 24/17 and 48/34 fins after the first, 3 fF | 35.64 | 9.3 to 9.7 | 38.0 to 38.6 | 20.8 | 17.47 / 17.45 |

Settling alone brought most of the gain. The larger output stage added 0.8 ps with CKD 2.8 ps earlier, which leaves more hold at ff.

## Runs

Composed decks of `signoff sim signoff/bastap.toml crossing --corner ss --at wscale=2` on revision f5e9825, run again in ngspice with the ck_delay subcircuit replaced and CKD, CKBD, E, O, L1E and L1O written out (scratch decks under build/scratch, transistors, not kept). The last row is the cell of revision 1e4bcb2. Its second stage (12/8 fins) was later made 13/9, and revision 78d8dd7 gives 17.39 / 17.29 ps there.
