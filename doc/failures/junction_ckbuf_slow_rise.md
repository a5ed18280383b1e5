# Clock buffer rise too slow at ss with the junctions

## What failed

With the junction rule on every device, the skewed nodes of ckbuf no longer finished their rise in a half period at ss. At code 64 SP1 peaked at 0.48 V and SP2 at 0.57 V (VDD 0.665 V), so each trimmed edge started from where the last one had left off. The trim step at CKD grew to 0.58 ps a code on average at ss (range +35.9 / -38.2 ps about code 64) against the 0.4 ps that the duty budget allows, while ff kept 0.12 ps a code and a range of +7.5 / -7.4 ps, short of ±8 ps. The same slow edges multiplied the threshold offsets of the buffer into CKD, which is part of why the untrimmed UI mismatch of the duty bench at ss rose from 5.15 to 9.51 ps.

## Cause

Each skewed node pulls up through a 6 kΩ·rscale resistor behind an 8-fin pmos. The 12-fin pull-down, the switch drains of dcc_trim and the next stage add about 0.8 fF of junction and overlap, and at ss the 8-fin pmos adds several kΩ in series with the resistor. The time constant came close to the 40 ps half period.

## Fix

The resistors are 3 kΩ·rscale and the pmos in series with them 16 fins. SP1 then settles within the half period at ss, and the step at ss is 0.19 ps a code with the former trim capacitors, which dcc_trim was resized for (see the failure note on the trim step after the junctions).

## Runs

Transients of the trim_weights circuit (`signoff sim signoff/bastap.toml trim_weights --corner ss`, deck build/runs/tw0_ss) with SP1, SP2, CK and CKD saved, and the same circuit at codes 0, 15, 16, 31, 32, 63, 64, 95, 96 and 127 with the resistor at 6k, 4k, 3k and 2k and the pmos at 8, 12, 16 and 24 fins (scratch decks in build/runs/probe, transistors, not kept in the project).

## Later finding

The skewed nodes still fall short of the rail at ss. The design review measured peaks of 0.567 and 0.565 V of 0.665 V at code 64, and a UI-width jitter gain of about 1.6 from ckbuf and ck_delay together (Design review, Review of the trained slice, T4). The architecture asks for every clock node to reach at least 95 % of the rail within its half period at ss, which is not met yet.
