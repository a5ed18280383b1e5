# Duty trim step backward at code 64 with the junctions

## What failed

With the junction rule, the dcc_range bench found the UI mismatch at CKD falling from code 63 to 64, by 0.33 ps at tt, 0.505 ps at ss and -40 °C and 0.22 ps at ff with 125 °C and 0.665 V, with smaller falls at 31 to 32 and 95 to 96. With wires doubled at tt the fall at 63 to 64 grew to 1.135 ps. The duty bench's search, which assumes a monotonic trim, then aimed some seeds tens of codes away from the flip (for example code 30 for seed 10 at ss) and spent decisions there.

## Cause

A bit adds C²/(C + Cnode) when its switch closes, where Cnode is what its switch node carries while the switch is open. The capacitors were sized for a node with only its wire (0.15 fF), and the switch's drain junction (31 aF a fin) now adds 31 to 250 aF, most on the 8-fin switch of the MSB. The upper bits lost more weight than the lower ones, so bit 6 alone came out lighter than bits 0 to 5 together. No single set of capacitors fixes this at every corner and wire scale, because Cnode does not scale with cscale and doubles in part with wscale.

## Fix

Bits 4, 5 and 6 are built from 1, 2 and 4 equal units (313.2 aF·cscale on a 2-fin switch, each with its own switch node and wire). Bit 6 then weighs exactly twice bit 5 and four times bit 4 at every corner and wire scale, so each of the steps at 15 to 16, 31 to 32, 63 to 64 and 95 to 96 is the unit less bits 0 to 3, the same small step. Bits 0 to 3 (51.8, 77.2, 117.6 and 184.3 aF·cscale on 1-fin switches) are sized so that C²/(C + Cnode) is binary at ss with Cnode of the wire and a 1-fin junction, and the unit is sized at 0.985 of 16 LSB by the same rule, because the first probes of the unit came out 0.27 LSB heavy at ss. A larger Cnode (wires doubled, or cscale 0.9 at ff) takes more weight from the small bits than from the unit, which makes those steps larger, never backward.

An off unit loads its node with about 0.13 fF in series, so the seven units add about 0.3 fF a node against the three former bits. This is far from the 127 unit cells that stopped the clock (see the failure note on the unit banks).

## Result

Every step is positive in `signoff sim signoff/bastap.toml dcc_range --corner CORNER --out build/runs/dr3_CORNER` (transistors, ck_delay at 7 fF), and with `--at wscale=2` at tt (build/runs/dr3w2_tt):

| dcc_range at CKD | tt | ss | ff | tt, wscale 2 |
|---|---|---|---|---|
| trim_range_up_ps / trim_range_down_ps | +7.85 / -8.04 | +17.56 / -18.27 | +5.09 / -5.22 | +6.73 / -7.10 |
| trim_step_mean_ps | 0.125 | 0.282 | 0.081 | 0.109 |
| trim_step_max_ps (code) | 0.170 (39 to 40) | 0.380 (7 to 8) | 0.130 (87 to 88) | 0.315 (63 to 64) |
| trim_step_min_ps (code) | 0.090 (111 to 112) | 0.185 (64 to 65) | 0.060 (80 to 81) | 0.070 (106 to 107) |
| Step 63 to 64 | 0.120 | 0.270 | 0.110 | 0.315 |

With wires doubled, scratch decks at codes 15, 16, 31, 32, 63, 64, 95 and 96 gave 1.33 ps at ss and 0.19 ps at ff for each of the four unit steps, positive but larger than one LSB, because the doubled wire takes more weight from the small bits. The range at ff is short of ±8 ps (see the failure note on ck_delay's duty gain).

## Runs

Scratch decks of the trim_weights circuit at codes 0, 15, 16, 31, 32, 63, 64, 95, 96 and 127 (build/runs/probe, transistors, not kept), then dcc_range and trim_weights at tt, ss and ff and dcc_range with wscale 2 on the committed cell (see the duty page and the clock generator's trim figures).
