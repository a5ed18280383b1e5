# Duty 3-sigma at ss on the new clock path

## What failed

With the redesigned clock path (ckbuf as two trimmed chains into a split latch, dcc_trim as binary varactor banks, ck_delay with its 48/34-fin output stage) and sel2 with 6-fin input inverters and 8-fin pass gates, the 16 seeds at ss gave a trimmed mean of -0.20 ps and a sample standard deviation of 1.01 ps, so |mean| + 3 sigma was 3.24 ps against the 3 ps of row duty_mismatch_3sigma. The worst seed was seed 9 at +2.05 ps, whose lock with SWAP set ran to the top code (rail_locks 1). The bench itself stopped on its pattern window, so these figures were read from its waveforms (failure note Duty bench stops on the last crossing of a segment).

## Cause

The same 16 draws were run again at ss with the offsets kept on some cells and set to zero on the rest, every seed keeping its own draw:

| Offsets kept on | Mean (ps) | Sigma (ps) | abs(mean) + 3 sigma (ps) | Worst seed (ps) |
|---|---|---|---|---|
| Every mismatch cell, as the bench draws them | -0.20 | 1.01 | 3.24 | 9: +2.05 |
| The four sel2 alone | -0.38 | 0.82 | 2.84 | 15: +1.44 |
| ckbuf, dcc_trim, ck_delay, duty_rc and strongarm | +0.19 | 0.12 | 0.54 | 12: +0.42 |

The selectors' own path mismatch is most of the spread. For every seed but one, the figure with all offsets lies within 0.4 ps of the sum of the two partial figures. The exception is seed 9. Its locks are 51 and 83 with the sel2 offsets alone and 107 and 116 with the rest alone, and with both the SWAP-set lock passes the top code. A lone rail lock wins in the logic, so code 127 is applied where the two locks (91 and 127 or more) would have put it near 109. A PRBS run of the same draw gives -0.59 ps at code 109 and -0.10 ps at code 112, against +2.05 ps at 127. The 2 ps of seed 9 therefore comes from the trim's range at ss, which the clock path's own offsets (-7.1 ps untrimmed) and the replica's SWAP-inverted offsets use up between them. The selectors add to that offset but do not cause the rail.

## Fix

Two changes to sel2 were tried in turn. The same cell stays in the replica and the three taps in both, so that their systematic parts still match.

The first doubled the branch devices again, to 12-fin input inverters and 16-fin pass gates, with the output inverters and the cross-coupled pair unchanged. The sel2 path study at ss gives 0.34 ps a cell at one sigma, against 0.54 ps with 6 and 8 fins (0.41 ps with 9 and 12 fins). The figure at ss fell from 3.24 to 2.56 ps, and to 1.77 ps without seed 9, whose SWAP-set lock still railed (locks 91 and 127) so that code 127 still over-trimmed it (+2.33 ps). That left 0.44 ps under the limit, set by one rail. The same cell gave 1.55 ps at tt and 1.06 ps at ff, with no rail lock, on the bench of 37b3d2d.

The second kept those branch devices and doubled the output inverters (N9, N10, N19, N20) to 16 fins, on the reasoning that these shared devices set part of the replica's own rise and fall skew, which the branch devices leave as it was. The skew does not reach the trimmed figure, since the swap inverts it, but it splits the two locks and so uses up the trim's range. A run of seed 9 alone with this cell locked at 98 and 126 and gave +0.08 ps, and the whole bench at ss then had no rail lock. The study gives 0.36 ps a cell at one sigma with these outputs. This is the design.

| Duty bench, 16 seeds | ss, 6/8-fin branches, 8-fin outputs | ss, 12/16-fin branches, 8-fin outputs | ss, 12/16-fin branches, 8-fin outputs | tt, final | ss, final | ff, final |
|---|---|---|---|---|---|---|
| Bench of revision | 37b3d2d | 37b3d2d | a17ffeb | d2061ae | a17ffeb | a17ffeb |
| abs(mean) + 3 sigma (ps) | 3.24 | 2.56 | 2.53 | 1.43 | 1.99 | 0.95 |
| Mean, sigma (ps) | -0.20, 1.01 | +0.12, 0.81 | -0.12, 0.80 | +0.17, 0.42 | -0.31, 0.56 | -0.19, 0.25 |
| Worst trimmed seed (ps) | 9: +2.05 | 9: +2.33 | 9: +2.12 | 16: +0.77 | 8: -1.03 | 16: -0.52 |
| rail_locks | 1 | 1 | 1 | 0 | 0 | 0 |
| Worst pulse width distortion (ps) | 1.45 (13 seeds printed) | 1.46 (13 seeds printed) | 1.87 | 0.88 | 1.25 | 0.61 |

The duty bench changed while these runs were made. From 605b414 on it launches E and O midway between the CKD rises that close the first latches instead of on the pad clock's rise, from d2061ae on it keeps the crossings half a UI past each segment's end, and from a6428f6 on it takes the grid's parity from the main tap line. The first two columns were read from the waveforms, since the bench of 37b3d2d stopped on its pattern window. The final cell's run at ss gave the same figures to the last digit on the bench of d2061ae (build/runs/duty_ss_s2o) and of a17ffeb, and its run at ff on a17ffeb gave the figures of d2061ae with every sign turned, since the grid's parity now follows the main tap line (build/runs/duty_ff_final against duty_ff_s2o). Its tt run was not repeated on a17ffeb. On the bench of a17ffeb the 16-fin outputs alone take the figure at ss from 2.53 to 1.99 ps, remove the rail lock of seed 9, and take the worst pulse width distortion from 1.87 to 1.25 ps. In every run the nominal device with the pad clock high 4 ps shorter locks at the rail at ss, so row duty_refclk_high_minus4_fail stays missed there (open item refclk_duty_tolerance).

CKD and CKBD each carry 379 fins of gate a phase instead of 251: seven latch_hr at 17 fins, four sel2 at 64 fins instead of 32, and ck_delay's cross-coupled pair at 4. Each latch output that feeds a selector carries 24 fins of input inverter instead of 12. The output inverters load M and MB with 32 fins instead of 16, and the tap lines see stronger drivers.

| Crossing bench (ps) | 6/8-fin branches | 12/16-fin branches | Final |
|---|---|---|---|
| ss, wscale 2: entry_setup_ps | 17.59 | 16.20 | 16.19 |
| ss, wscale 2: entry_hold_ps | 34.17 | 33.01 | 33.05 |
| ss, wscale 2: ckd_delay_ps | 35.30 | 36.50 | 36.47 |
| ss, wscale 2: ckd_to_pre_ps | 27.64 | 26.14 | 21.67 |
| ff: entry_setup_ps | 31.05 | 29.55 | 29.55 |
| ff: entry_hold_ps | 16.63 | 15.84 | 15.84 |
| ff: ckd_delay_ps | 17.53 | 18.32 | 18.32 |
| l1_missed, order_errors | 0, 0 | 0, 0 | 0, 0 |

| ffe_delay bench at ss | 6/8-fin branches | 12/16-fin branches | Final |
|---|---|---|---|
| order_errors (of 357) | 0 | 0 | 0 |
| tap_skew_ps | 0.17 | 0.18 | 0.19 |
| complement_skew_ps | 0.45 | 0.27 | 1.40 |
| tap_jitter_ps | 1.05 | 0.72 | 1.64 |
| clock_to_tap_ps | 54.6 | 54.7 | 51.5 |
| ckd_delay_ps | 30.2 | 31.5 | 31.5 |
| ckd_to_pre_ps | 23.9 | 22.7 | 19.4 |
| entry_hold_margin_ps, entry_setup_margin_ps | 21, 52 | 20, 52 | 20, 52 |
| ck_delay_power_uw | 364.5 | 408.5 | 407.7 |
| latch_selector_power_uw | 417.1 | 502.9 | 557.0 |
| power_uw | 781.6 | 911.3 | 964.7 |

Every crossing keeps its 15 ps of setup and hold, the hold at ff by 0.84 ps, which is 0.79 ps less than before. The final cell's complement skew at ss grows from 0.27 to 1.40 ps and its tap jitter from 0.72 to 1.64 ps, which was not traced. The 2-fin cross-coupled pair is weaker against 16-fin outputs than against 8-fin ones. The pad's pulse width distortion in the duty bench did not grow. The slice's power at ss grows by 183 µW, or 7.3 fJ a bit.

dcc_range at ss with the 12/16-fin branches and 8-fin outputs gives a trim range of +9.07 / -9.15 ps at CKD, steps of 0.143 ps on average (0.08 to 0.20 ps) and +0.71 ps at code 64. It was not run on the other two cells.

The lane was not run with either cell, nor dcc_range at tt and ff, nor the crossing at tt or at ss with wscale 1.

## Runs

Transistors (schematic netlists with junction areas), threshold mismatch on every device of ckbuf, dcc_trim, ck_delay, the four sel2, duty_rc and strongarm, one ngspice thread a run.

- `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/duty_ss_base` on revision 37b3d2d.
- The partial draws: the same bench through a wrapper under build/study (not kept) that zeroes the offsets of the cells left out after the seed's draw, with DUTY_NOMINAL=0, on the netlist of that run (build/runs/parts_ss_sel2, build/runs/parts_ss_rest). The PRBS runs of seed 9 at codes 64, 109, 112 and 106 went through the same wrapper, and so did seed 9 with the 16-fin outputs in a copy of the netlist (build/runs/outinv16_s9).
- `.venv/bin/python benches/sel2_path_study.py --header build/runs/duty_ss_base/spec/duty/ss/header.spice --netlist build/runs/duty_ss_base/spec/duty/ss/cells.spice --scales 1 1.5 2` on df2a2c3.
- 6/8-fin branches, on df2a2c3: `signoff sim signoff/bastap.toml crossing --corner ss --at wscale=2 --out build/runs/cross_ss_w2_base`, `crossing --corner ff --out build/runs/cross_ff_base` and `ffe_delay --corner ss --out build/runs/ffe_delay_ss_base`.
- 12/16-fin branches and 8-fin outputs, on 5e6b71e: the same crossing and ffe_delay runs (cross_ss_w2_s2, cross_ff_s2, ffe_delay_ss_s2), `signoff sim signoff/bastap.toml dcc_range --corner ss --out build/runs/dcc_range_ss_s2`, and `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner CORNER --out build/runs/duty_CORNER_s2` at tt, ss and ff.
- `.venv/bin/python benches/sel2_path_study.py --header build/runs/duty_ss_s2o/spec/duty/ss/header.spice --netlist build/runs/duty_ss_s2o/spec/duty/ss/cells.spice --scales 1` on d21383d.
- Final cell, on d21383d: the same crossing and ffe_delay runs (cross_ss_w2_s2o, cross_ff_s2o, ffe_delay_ss_s2o) and the duty bench at tt, ss and ff (duty_CORNER_s2o), and on a17ffeb `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/duty_ss_final` and the same at ff (duty_ff_final).
- 12/16-fin branches and 8-fin outputs on the bench of a17ffeb: the same duty run at ss with the sel2 netlist of 5e6b71e (build/runs/duty_ss_s2_head).
