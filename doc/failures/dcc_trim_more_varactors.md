# More varactor fins alone did not widen the trim

## What failed

The trim had to grow from about ±8 ps to at least ±11 ps about code 64 at ss. Adding varactor fins to the present buffer either lost the node swing or gave the clock path memory at ss with doubled wires (the clock path rows allow at most 0.2 ps of edge move and at least 95 % swing):

| Fins a side, first node / second node (bits 1 to 6) | Range at ss (ps) | edge_move_later_ps_max, ss, wscale 2 (ps) | swing_share_pct_min, ss, wscale 2 |
|---|---|---|---|
| 63 / 63 (the former trim) | +8.09 / −8.04 | 0.157 | 96.2 |
| 0 / 126, every fin on the second node | +9.46 / −9.40 | 0.253 | 96.0 at SN2 |
| 63 / 126 | +12.99 / −13.01 | 0.270 | 96.2 |
| 126 / 63 | +10.98 / −10.88 | 0.195 | 87.9 at SN1 and SP1 |

## Cause

Each varactor fin loads its node whether or not it trims it. Fins on the first node (SP1, SN1) slow its rise, and at code 0 or 127 that node no longer reaches the top of its swing in a half period. Fins on the second node (SP2, SN2) slow its fall, which starts late in the half period, so the node is not settled at the next fast edge and a displaced edge moves the one after it. Once the second node is heavily loaded, a fin there weighs less than three first-node fins, so moving every fin to the second node gained only 1.4 ps.

## Fix

The varactors stay as they were. The weight of each fin was raised in ckbuf instead: CPI and CNI (6p/12n fins) and the pmos of the second stages (16 fins) read the slow edges later, and the second-stage resistors went to 1.9 kΩ·rscale. The first-stage pmos (28 fins) and a larger interpolator keep the swing and the memory in bounds (failure note Higher second-stage resistors gave the clock path memory).

## Runs

trim_weights at ss (range from codes 0, 64 and 127) and clock_path at ss with wscale 2 (`signoff sim signoff/bastap.toml trim_weights --corner ss` and `signoff sim signoff/bastap.toml clock_path --corner ss --at wscale=2`) on copies of revision 49f34ce whose dcc_trim netlist was edited by hand (transistors, runs not kept).
