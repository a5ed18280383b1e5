# Higher second-stage resistors gave the clock path memory

## What failed

Reading the slow edges later widened the trim at ss from ±8.0 to ±9.8 ps (CPI and CNI at 6p/12n fins) or ±10.5 ps (4p/12n). With 4-fin pmos in CPI and CNI the largest edge move at ss with doubled wires rose to 0.214 ps, over the 0.2 ps of the clock path rows. With 6-fin pmos, 16-fin second-stage pmos, 28-fin first-stage pmos and second-stage resistors of 1.9 kΩ·rscale the trim reached ±11.8 ps at ss, but the edge move was 0.193 ps and BP held only 95.9 % of VDD at code 0.

| ckbuf change from the former cell | Range at ss (ps) | edge_move_later_ps_max (ps) | swing_share_pct_min (%) |
|---|---|---|---|
| CPI, CNI 4p/12n | +10.43 / −10.54 | 0.214 | 95.9 at BP |
| CPI, CNI 6p/12n, N3 and N9 16 fins | +10.51 / −10.60 | 0.174 | 95.6 at SN1 and SP1 |
| as above, R2 and R4 1.45 kΩ | +11.03 / −11.16 | 0.181 | 95.6 at SN1 and SP1 |
| as above, N1 and N7 28 fins, R2 and R4 1.9 kΩ | +11.78 / −11.93 | 0.193 | 95.9 at BP |
| as above, line drivers doubled and interpolator 1.5 times larger | +12.01 / −12.18 | 0.168 | 97.1 at SN1 and SP1 |

Edge move and swing are from the clock path bench at ss with wscale 2. With the line drivers doubled alone, the fourth row's edge move was 0.189 ps.

## Cause

A 4-fin pmos in CPI raised CPI slowly, and CPI's rise is the edge that pulls YP down, so CPI was not settled at the next edge. With the larger resistors the slower edges reached the interpolator later, and BP and BN (10p/8n and 6p/4n fins into the 56/40-fin drivers) no longer settled in a half period. Most of the edge move was already present at CK (0.151 of 0.193 ps).

## Fix

The interpolator is 1.5 times larger (15p/12n and 9p/6n fins), which keeps the ratio of its two inputs and so the duty at code 64. Four always-on fins on SN2 that center the code-64 duty then raised the edge move from 0.168 to 0.178 ps.

## Runs

`signoff sim signoff/bastap.toml trim_weights --corner ss` and `signoff sim signoff/bastap.toml clock_path --corner ss --at wscale=2` on copies of revision 49f34ce with the ckbuf netlist edited by hand (transistors, runs not kept). The last row is the committed cell without the always-on fins.
