# Duty mismatch at ss grows with the rank 3 fix

## What failed

The rank 3 fix gave latch_hr 16-fin input, pass-gate and output devices and loaded the first stage of ck_delay with 7 fF instead of 4.5 fF. With it, the duty bench at ss gave a worst trimmed odd/even UI mismatch of 6.40 ps over its 16 seeds, against the limit of 3 ps and against 4.58 ps with the junction areas alone. The untrimmed mismatch rose from 9.51 to 12.44 ps.

## Cause

Not traced. Seven seeds end above 3 ps, and some end further from zero after the trim than before it (seed 8 from -1.49 ps to 6.40 ps). The loop nulls the duty of the replica selector, so the replica and the three tap selectors now see different duty errors on CKD and CKBD. Both changes act there: the latches hang 16-fin pass gates on both clock wires, and the larger capacitor slows the first stage of ck_delay, whose random mismatch grows with its delay. A second run at ss with the former 8-fin latch_hr netlist and everything else as in the fix (`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/x_duty_ss_latch8`) gave 5.68 ps trimmed and 11.27 ps untrimmed, so the larger latches add about 0.7 ps and the 7 fF load most of the remaining 1.1 ps over the junction areas alone. That split assumes the two effects add.

## Fix

None yet. Either change can only be undone at the cost of the crossing at ss with doubled wires (attempts 18 and 20 of the failure note Rank 3 into ffe_delay misses at ss with doubled wires), so the clock and selector path must be re-balanced with the junctions and the new loads on.

## Run

`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/f5_duty_ss`, transistors with threshold mismatch, at the commit that sets ck_delay to 7 fF. The figure without the fix is from the failure note Duty mismatch at ss after the junctions.

## Later design

The clock and selector path was sized again with the junctions and the new loads on. ckbuf got 3 kΩ and 16-fin pmos in its skewed stages, dcc_trim unit banks for bits 4 to 6, sel2 6-fin input inverters and 8-fin pass gates, and ck_delay 7 fF on its first stage. The duty bench then gave 2.85 ps trimmed at ss as its worst seed, within the 3 ps limit (Duty-cycle detector and loop, Results).
