# C2 route costs the rank 3 crossing at ss

## What failed

With route estimates in the serializer and the top level, the crossing bench at ss with `--at wscale=2` gives 13.2 ps of L1E setup and 13.5 ps of L1O setup against the 15 ps of the timing budget, where it gave 14.7 and 15.9 ps before. No bit is missed or out of order. At ss with wires at 1 the L1E setup went from 21.2 to 20.9 ps. At tt and ff every setup of L1E and L1O stayed within 0.1 ps of its former value.

## Cause

The 5 µm run of C2 to the two rank 3 cells (1 fF times wscale) slows C2, so E and O leave rank 3 later. At ss with doubled wires E arrives 2.4 ps later (e_setup 38.6 against 41.0 ps). The same deck with the C2 run taken out gives 14.7 and 15.9 ps of L1E and L1O setup and 41.0 ps of E setup again, the figures from before the routes, so the heavier WCK, the C4 run and the rank net loads cost the crossing nothing.

## Fix

None is built. The estimate stays, because the two rank 3 cells cannot sit at the divider's output without a wire. The L1E setup is 1.8 ps short. The crossing is listed in signoff/pending (crossing_ss_wires_doubled).

## Run that showed it

`make review` on revision 047eb46 (build/review/crossing.ss.w2, transistors, schematic netlists of the leaf cells with junction areas), and its composed deck run again directly in ngspice 45 with the C2 run at 1e-21 F (build/r_crossing_c2).
