# Doubled sel2 branch devices still leave 3.6 ps at ss

## Change tried

The selector path mismatch study (Duty-cycle detector and loop, section Selector path mismatch) predicts 0.41 ps a sel2 at one sigma at ss when the branch devices are scaled by 2, against 0.73 ps today. The trial design doubled the fins of every branch device of sel2 and left the rest of the design as it is:

| Devices of sel2 | Today | Trial |
|---|---|---|
| Input inverters (N1, N2, N5, N6, N11, N12, N15, N16) | 3 fins | 6 fins |
| Transmission gates (N3, N4, N7, N8, N13, N14, N17, N18) | 4 fins | 8 fins |
| Output inverters and the cross-coupled pair | 8 and 2 fins | unchanged |

Each sel2 then loads CKD and CKBD with 32 fins of gate a phase instead of 16, about 195 fins a phase in all instead of 131. ck_delay's output inverter was not resized to match.

## Results

Every figure comes from transistors (schematic netlists). The duty figures include threshold mismatch on every device of ckbuf, dcc_trim, ck_delay, the four sel2, duty_rc and strongarm, with the same 16 seeds and the same 205 devices as today. Today's figures are those of Duty-cycle detector and loop (Results), ffe_delay (Crossing results) and Clock generator (Results), except the crossing at ss with wires doubled, which was run on today's design beside the trial.

| Duty bench, worst of 16 seeds | tt today | tt trial | ss today | ss trial | ff today | ff trial |
|---|---|---|---|---|---|---|
| mismatch_trimmed_ps (limit 3) | 3.00 (seed 8) | 2.49 (seed 8) | 4.15 (seed 8) | 3.60 (seed 8) | 2.39 (seed 8) | 2.03 (seed 8) |
| mismatch_untrimmed_ps | 3.26 (seed 12) | 2.81 (seed 12) | 6.59 (seed 12) | 5.38 (seed 12) | 2.26 (seed 7) | 2.13 (seed 11) |
| Standard deviation of the trimmed figures (ps) | 1.1 | 0.8 | 1.7 | 1.3 | 0.7 | 0.5 |
| rail_locks | 0 | 0 | 0 | 0 | 0 | 0 |
| Mean CPU s a seed | | 71.6 | | 68.1 | | 75.6 |

The seeds at ss, trimmed mismatch (ps) and applied code:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Today | -0.10 | -0.32 | 0.28 | -1.12 | 2.00 | -1.25 | 3.17 | 4.15 | 2.90 | -0.38 | 0.37 | -1.76 | -1.05 | 0.62 | -1.02 | 0.00 |
| Trial | 0.59 | 0.50 | 0.76 | -0.53 | 1.76 | -0.28 | 2.53 | 3.60 | 3.17 | -0.02 | 1.05 | -1.03 | -0.25 | 1.16 | -0.05 | 0.25 |
| Applied code, trial | 60 | 63 | 72 | 63 | 83 | 75 | 63 | 70 | 72 | 60 | 59 | 77 | 71 | 66 | 67 | 78 |

| Crossing bench, trim at 64 (ps) | tt today | tt trial | ss today | ss trial | ff today | ff trial | ss, wscale=2, today | ss, wscale=2, trial |
|---|---|---|---|---|---|---|---|---|
| entry_setup_ps (L1E, B slot) | 28.7 | 26.9 | 16.7 | 16.2 | 31.5 | 30.0 | -16.3 | -5.8 |
| entry_hold_ps | 22.4 | 21.3 | 28.5 | 27.1 | 18.7 | 17.9 | 36.2 | 35.0 |
| ckd_delay_ps | 14.9 | 16.0 | 20.9 | 22.4 | 10.8 | 11.6 | 25.0 | 26.2 |
| ckd_to_pre_ps | 14.4 | 11.8 | 19.2 | 15.8 | 11.1 | 9.1 | 25.6 | 22.4 |
| l1_missed, order_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 2, 2 | 3, 2 |

| dcc_range bench at ss, at CKD | Today | Trial |
|---|---|---|
| trim_range_up_ps / trim_range_down_ps | +19.68 / -20.61 | +20.27 / -21.29 |
| ui_mismatch_nominal_ps | -1.92 | -1.73 |
| trim_step_mean_ps | 0.317 | 0.327 |
| trim_step_max_ps | 0.363 | 0.380 (code 31 to 32) |
| trim_step_min_ps | 0.280 | 0.290 |

## What it shows

The doubled branch devices do not meet the limit of 3 ps at ss. The worst seed falls from 4.15 to 3.60 ps and the spread of the seeds from 1.7 to 1.3 ps, close to what the study predicts (about 1.5 ps if the selector part falls from 1.03 to 0.58 ps at one sigma and the rest stays). Seeds 7, 8 and 9 remain the three worst, and seed 9 grew from 2.90 to 3.17 ps, so much of what these seeds keep does not come from the selectors' path mismatch. tt moves inside the limit (2.49 ps) and ff keeps about 1 ps to spare.

At wscale 1 the crossing keeps at least 15 ps at every corner, with the L1E setup at ss 0.5 ps closer to the budget. With wires doubled at ss both designs miss the 15 ps, today by 31 ps and the trial by 21 ps, with changes that L1E or L1O did not pass and wrong PRE bits in both. That is the known late rank 3 B slot (ffe_delay, section Remaining fix). The trial's worst setup is 10 ps better, but it misses one change more (3 against 2). At ss the trim still covers ±20 ps, and its largest step (0.38 ps) stays under the 0.4 ps that the duty budget allows.

## Why it is not in the design

The change misses the limit it was meant to meet, so sel2 keeps its 3 and 4 fin branch devices. Before any sel2 change can go in, the lane would also have to be rerun at every corner (the lane uses sel2), dcc_range at tt and ff (the ±8 ps cover at ff) and the whole CI. None of these were run with the trial design. Scaling by 4 (0.27 ps a cell in the study) would cut the selector part further, but it cannot remove the part of seeds 7 to 9 that the selectors do not explain. It was not tried.

## Runs

Each run was made on the trial design with `make all` and the edited sel2 netlist (`make netlist`), one ngspice thread a run:

- `DUTY_WORKERS=8 signoff sim signoff/bastap.toml duty --corner ss --out build/trial/duty_ss` (and tt, ff), 1099, 1154 and 1219 CPU s
- `signoff sim signoff/bastap.toml crossing --corner ss --out build/trial/crossing_ss` (and tt, ff), 144, 146 and 158 CPU s
- `signoff sim signoff/bastap.toml crossing --corner ss --at wscale=2 --out build/trial/crossing_ss_w2`, 136 CPU s, and the same run on today's design, 110 CPU s
- `signoff sim signoff/bastap.toml dcc_range --corner ss --out build/trial/dcc_range_ss`, 535 CPU s

The lane was not run. The run folders were not kept.

## Later finding

Both the trial's figures and today's in the tables above came from the former 48-bit window of the PRBS run, which read the pulse width distortion as UI mismatch (see the failure note on the pattern window). That is why seeds 7 to 9 kept most of their figure with the selectors' path mismatch halved. With the paired measure today's design meets the limit at every corner (2.27 ps at ss), so the trial was not repeated.

## Later design

With junction areas on every device the selector part doubled, and the same branch sizes (6-fin input inverters and 8-fin pass gates) went into the design (failure note Selector path offsets doubled by the junctions). sel2 no longer keeps its 3 and 4 fin branch devices.
