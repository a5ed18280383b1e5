# Crossed corners

The locked corners pair the slow process with 125 °C and the fast process with -40 °C. The specification allows 0.7 V ±5 %, -40 to 125 °C and resistors and capacitors ±10 %, so each block's shortest testbench is also run at the crossed corners below. Every figure comes from transistors (schematic netlists of the leaf cells), except the channel testbench, which holds the channel and its terminations alone. Every column is one `signoff sim` run of the testbench at the corner named.

The crossed corners are defined in the configuration corners/bastap_crossed.toml, which includes signoff/bastap.toml and adds four corners. It is kept outside signoff/, because CI runs every configuration in that folder. The rows of the included configuration are judged at these corners too, so a summary of `signoff sim` may name a row that misses at a crossed corner.

| Crossed corner | Process | Supply (V) | Temperature (°C) | rscale and cscale | Command |
|---|---|---|---|---|---|
| ss_cold (ss, -40 °C) | ss | 0.665 | -40 | 1.1 | `signoff sim corners/bastap_crossed.toml BENCH --corner ss_cold` |
| ff_hot_low (ff, 125 °C, 0.665 V) | ff | 0.665 | 125 | 0.9 | `signoff sim corners/bastap_crossed.toml BENCH --corner ff_hot_low` |
| ss_rc_low (ss, R and C -10 %) | ss | 0.665 | 125 | 0.9 | `signoff sim corners/bastap_crossed.toml BENCH --corner ss_rc_low` |
| ff_rc_high (ff, R and C +10 %) | ff | 0.735 | -40 | 1.1 | `signoff sim corners/bastap_crossed.toml BENCH --corner ff_rc_high` |

The driver testbench also runs with its bias current scaled at the locked corners of signoff/bastap.toml, as listed below.

| Case | Corner | Settings | Command |
|---|---|---|---|
| tt, IREF -10 % | tt | irefscale = 0.9 | `signoff sim signoff/bastap.toml driver --corner tt --at irefscale=0.9` |
| tt, IREF +10 % | tt | irefscale = 1.1 | `signoff sim signoff/bastap.toml driver --corner tt --at irefscale=1.1` |
| ss, IREF -10 % | ss | irefscale = 0.9 | `signoff sim signoff/bastap.toml driver --corner ss --at irefscale=0.9` |
| ss, IREF +10 % | ss | irefscale = 1.1 | `signoff sim signoff/bastap.toml driver --corner ss --at irefscale=1.1` |
| ff, IREF -10 % | ff | irefscale = 0.9 | `signoff sim signoff/bastap.toml driver --corner ff --at irefscale=0.9` |
| ff, IREF +10 % | ff | irefscale = 1.1 | `signoff sim signoff/bastap.toml driver --corner ff --at irefscale=1.1` |

The duty testbench runs seeds 1 and 2 at each crossed corner (DUTY_SEEDS=1,2, two workers), not the 16 seeds of the duty row, so its figure is the worst of two seeds.

Run `make corners` to repeat every run and rewrite this page. The runs are kept in build/corners, one folder a testbench and case, and each testbench below names the revision that its runs were made on. `make corners CORNER_BENCHES="detector channel"` runs only the testbenches named, and this page then lists the others as not yet run.

## Judged figures

A figure in bold misses its limit or aim, and the amount is given. A failed run, including a run that signoff refused, an unreadable figure or a figure that was not printed is shown as FAILED.

| Testbench | Figure | Limit or aim | Taken from |
|---|---|---|---|
| clkgen | wck_freq_mhz | 780.25 to 782.25 MHz | 12.5 GHz divided by 16 |
| clkgen | ui_mismatch_ps_code0 | at most 0 ps | the trim must span zero mismatch |
| clkgen | ui_mismatch_ps_code127 | at least 0 ps | the trim must span zero mismatch |
| dcc_range | trim_range_up_ps | at least 8 ps | the ±8 ps trim range of the clock generator |
| dcc_range | trim_range_down_ps | at most -8 ps | the ±8 ps trim range of the clock generator |
| dcc_range | trim_step_min_ps | at least 0 ps | a monotonic trim |
| dcc_range | trim_step_max_ps | at most 0.4 ps | the 0.4 ps trim step of the duty budget |
| clock_path | edge_move_later_ps_max | at most 0.2 ps | the clock path's edge memory |
| clock_path | duty_gain_min | at least 0.8  | a duty gain near 1 from CKP to CKD |
| clock_path | duty_gain_max | at most 1.2  | a duty gain near 1 from CKP to CKD |
| clock_path | swing_share_pct_min | at least 95 % | every clock node at 95 % of the rail within its half period |
| serializer | order_errors | at most 0 bits | word order |
| serializer | bits_checked | at least 128 bits | bits compared by the bench |
| serializer | rank0_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| serializer | rank0_hold_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | order_errors | at most 0 bits | bit order into the taps |
| crossing | l1_missed | at most 0 bits | every bit captured |
| crossing | bits_compared | at least 48 bits | bits compared by the bench |
| crossing | e_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | o_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | e_hold_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | o_hold_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | l1e_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | l1o_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | entry_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | entry_hold_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | a_slot_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| crossing | b_slot_setup_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| ffe_delay | order_errors | at most 0 bits | tap order |
| ffe_delay | bits_compared | at least 357 bits | bits compared by the bench |
| ffe_delay | entry_setup_margin_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| ffe_delay | entry_hold_margin_ps | at least 15 ps | the 15 ps timing budget of the architecture |
| driver | return_loss_db | at least 10 dB | the specification's return loss |
| driver | deemphasis_db | at least 8 dB | the specification's de-emphasis range |
| driver | vtail_prbs_min_v | at least 0.2 V | the tail's knee, the driver_tail_min row |
| driver | code_step_min_swing_pct | at least 90 % | the driver_code_step_swing row |
| driver | cm_ripple_mvpp | at most 20 mVpp | the pad's common-mode ripple aim |
| detector | sign_errors | at most 0 decisions | the detector_sign row |
| detector | detector_cases | at least 4 decisions | cases decided by the bench |
| channel | loss_db | 13.5 to 14.5 dB | the specification's channel loss |
| word_source_check | bit_errors | at most 0 bits | PRBS7 against the reference |
| word_source_check | word_errors | at most 0 words | PRBS7 against the reference |
| word_source_check | undecided_samples | at most 0 samples | every sample at a logic level |
| word_source_check | bits | at least 256 bits | bits compared by the bench |
| duty | mismatch_trimmed_ps | at most 3 ps | the specification's duty mismatch |
| duty | rail_locks | at most 0 seeds | no lock at a rail of the trim |
| duty | clock_high_plus4_trimmed_ps | at most 3 ps | the 55/45 reference clock |
| duty | clock_high_minus4_trimmed_ps | at most 3 ps | the 55/45 reference clock |
| duty | clock_high_plus4_fail | at most 0 flag | the 55/45 reference clock |
| duty | clock_high_minus4_fail | at most 0 flag | the 55/45 reference clock |

## Results

### clkgen

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| wck_freq_mhz | MHz | 780.25 to 782.25 | 781.25 | 781.25 | 781.25 | 781.25 |
| ui_mismatch_ps_code0 | ps | at most 0 | -10.64 | -13.56 | -9.37 | -16.81 |
| ui_mismatch_ps_code127 | ps | at least 0 | 11.85 | 13.87 | 11.34 | 16.04 |
| ui_mismatch_ps_code64 | ps | reported | 0.7058 | 0.2236 | 1.02 | -0.2326 |
| ck_duty_pct | % | reported | 50.44 | 50.11 | 50.64 | 49.83 |
| ck_skew_ps | ps | reported | -0.527 | -0.369 | -0.601 | -0.286 |
| wck_delay_ps | ps | reported | 168.38 | 134.99 | 197.29 | 104.76 |
| clkgen_power_uw | µW | reported | 696.54 | 815.97 | 723.03 | 973.80 |
| CPU s of the run | s | | 36 | 35 | 35 | 36 |

### dcc_range

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | 11.26 | 13.74 | 10.42 | 16.29 |
| trim_range_down_ps | ps | at most -8 | -11.43 | -13.84 | -10.46 | -16.53 |
| trim_step_min_ps | ps | at least 0 | 0.16 | 0.18 | 0.12 | 0.152 |
| trim_step_max_ps | ps | at most 0.4 | 0.2 | 0.26 | 0.2 | 0.38 |
| ui_mismatch_nominal_ps | ps | reported | -0.25 | 0.16 | 1.15 | -0.74 |
| trim_step_mean_ps | ps | reported | 0.1787 | 0.2171 | 0.1644 | 0.2585 |
| CPU s of the run | s | | 590 | 570 | 559 | 650 |

### clock_path

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| edge_move_later_ps_max | ps | at most 0.2 | 0.0366 | 0.0224 | 0.0925 | 0.0048 |
| duty_gain_min |  | at least 0.8 | 1.03 | 1.02 | 1.08 | 1.00 |
| duty_gain_max |  | at most 1.2 | 1.03 | 1.02 | 1.08 | 1.01 |
| swing_share_pct_min | % | at least 95 | 98.53 | 97.39 | 98.93 | 95.80 |
| ckp_to_ck_ps_rise | ps | reported | 53.81 | 46.02 | 56.06 | 42.56 |
| CPU s of the run | s | | 294 | 276 | 264 | 291 |

### serializer

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| bits_checked | bits | at least 128 | 128 | 128 | 128 | 128 |
| rank0_setup_ps | ps | at least 15 | 213.69 | 213.96 | 213.75 | 504.97 |
| rank0_hold_ps | ps | at least 15 | 426.28 | 426.03 | 426.26 | 134.99 |
| serializer_uw | µW | reported | 129.25 | 165.83 | 143.88 | 182.22 |
| CPU s of the run | s | | 85 | 88 | 96 | 97 |

### crossing

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| l1_missed | bits | at most 0 | 0 | 0 | 0 | 0 |
| bits_compared | bits | at least 48 | 48 | 48 | 48 | 48 |
| e_setup_ps | ps | at least 15 | 52.68 | 55.30 | 48.00 | 60.86 |
| o_setup_ps | ps | at least 15 | 52.62 | 55.16 | 46.80 | 60.83 |
| e_hold_ps | ps | at least 15 | 22.59 | 19.30 | 26.74 | 15.10 |
| o_hold_ps | ps | at least 15 | 22.67 | 19.34 | 26.72 | 15.12 |
| l1e_setup_ps | ps | at least 15 | 24.75 | 27.59 | 22.16 | 30.48 |
| l1o_setup_ps | ps | at least 15 | 28.58 | 30.93 | 25.66 | 33.00 |
| entry_setup_ps | ps | at least 15 | 24.75 | 27.59 | 22.16 | 30.48 |
| entry_hold_ps | ps | at least 15 | 22.59 | 19.30 | 26.72 | 15.10 |
| a_slot_setup_ps | ps | at least 15 | 24.91 | 27.75 | 22.28 | 30.61 |
| b_slot_setup_ps | ps | at least 15 | 24.75 | 27.59 | 22.16 | 30.48 |
| ckd_delay_ps | ps | reported | 28.72 | 22.96 | 31.92 | 18.69 |
| CPU s of the run | s | | 84 | 82 | 60 | 67 |

### ffe_delay

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| bits_compared | bits | at least 357 | 357 | 357 | 357 | 357 |
| entry_setup_margin_ps | ps | at least 15 | 52 | 49 | 52 | 48 |
| entry_hold_margin_ps | ps | at least 15 | 23 | 26 | 20 | 28 |
| tap_skew_ps | ps | reported | 0.108 | 0.119 | 0.128 | 0.113 |
| tap_offset_max_ps | ps | reported | 0.01101 | 0.01014 | 0.01387 | 0.009736 |
| tap_jitter_ps | ps | reported | 0.793 | 0.639 | 1.47 | 0.285 |
| clock_to_tap_ps | ps | reported | 45.75 | 36.96 | 50.55 | 30.40 |
| CPU s of the run | s | | 132 | 117 | 122 | 126 |

### driver

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % | tt, IREF -10 % | tt, IREF +10 % | ss, IREF -10 % | ss, IREF +10 % | ff, IREF -10 % | ff, IREF +10 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| return_loss_db | dB | at least 10 | 12.40 | 13.80 | 14.02 | 12.31 | 13.41 | 13.32 | 12.34 | 12.33 | 14.12 | 14.02 |
| deemphasis_db | dB | at least 8 | 22.51 | 22.69 | 21.97 | 22.95 | 22.97 | 22.73 | 21.99 | 21.28 | 23.22 | 23.12 |
| swing_mvppd | mVppd | reported | 383.51 | 360.75 | 346.02 | 402.43 | 341.15 | 410.31 | 349.19 | 413.52 | 331.22 | 398.15 |
| vtail_min_v | V | reported | 0.2163 | 0.2774 | 0.2224 | 0.3257 | 0.285 | 0.2652 | 0.2347 | 0.2108 | 0.3333 | 0.3173 |
| vtail_prbs_min_v | V | at least 0.2 | 0.2475 | 0.3087 | 0.2598 | 0.3523 | 0.3148 | 0.2976 | 0.2703 | 0.2494 | 0.36 | 0.3449 |
| vtail_static_v | V | reported | 0.2364 | 0.2962 | 0.2461 | 0.3507 | 0.3084 | 0.2857 | 0.2598 | 0.2326 | 0.361 | 0.3432 |
| code_step_min_swing_pct | % | at least 90 | 96.91 | 98.60 | 99.43 | 93.32 | 96.86 | 96.91 | 98.72 | 98.54 | 95.05 | 95.15 |
| code_step_settle_ns | ns | reported | 0.1302 | 0 | 0 | 0.1953 | 0.1231 | 0.123 | 0 | 0 | 0.1549 | 0.1547 |
| cm_ripple_mvpp | mVpp | at most 20 | **20.43 (misses by 0.4346)** | **20.87 (misses by 0.8699)** | 14.33 | **29.56 (misses by 9.56)** | **24.99 (misses by 4.99)** | **22.70 (misses by 2.70)** | 15.35 | 12.54 | **31.24 (misses by 11.24)** | **31.04 (misses by 11.04)** |
| driver_ma | mA | reported | 8.05 | 8.47 | 8.09 | 8.55 | 7.58 | 9.08 | 7.38 | 8.78 | 7.78 | 9.32 |
| vb_ripple_mv | mV | reported | 0.4687 | 0.6898 | 0.665 | 0.4139 | 0.5499 | 0.5428 | 0.4536 | 0.492 | 0.7204 | 0.6796 |
| tail_gate_ripple_mv | mV | reported | 1.26 | 1.44 | 1.26 | 1.55 | 1.39 | 1.37 | 1.05 | 1.04 | 1.89 | 1.88 |
| CPU s of the run | s | | 118 | 118 | 129 | 132 | 134 | 131 | 144 | 150 | 173 | 164 |

### detector

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | 0 | 0 |
| detector_cases | decisions | at least 4 | 4 | 4 | 4 | 4 |
| CPU s of the run | s | | 11 | 11 | 9 | 10 |

### channel

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| loss_db | dB | 13.5 to 14.5 | 14.00 | 14.00 | 14.00 | 14.00 |
| CPU s of the run | s | | 2 | 2 | 2 | 2 |

### word_source_check

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| word_errors | words | at most 0 | 0 | 0 | 0 | 0 |
| undecided_samples | samples | at most 0 | 0 | 0 | 0 | 0 |
| bits | bits | at least 256 | 256 | 256 | 256 | 256 |
| launch_delay_ps | ps | reported | 406.10 | 136.29 | 405.91 | 136.90 |
| launch_delay_max_ps | ps | reported | 427.11 | 136.29 | 426.92 | 137.01 |
| cell_slope_rise_ps_per_ff | ps/fF | reported | 2.07 | 1.52 | 2.56 | 1.16 |
| drive_slope_rise_ps_per_ff | ps/fF | reported | 2.56 | 2.56 | 2.56 | 1.16 |
| cell_edge_rise_ps | ps | reported | 21.92 | 17.32 | 27.89 | 12.83 |
| drive_edge_rise_ps | ps | reported | 33.34 | 33.34 | 33.34 | 15.14 |
| drive_lag_ps | ps | reported | 3.44 | 3.43 | 3.54 | -5.54 |
| CPU s of the run | s | | 6 | 5 | 5 | 5 |

### duty

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| mismatch_trimmed_ps | ps | at most 3 | 0.3596 | 0.3463 | 0.4707 | 0.4558 |
| rail_locks | seeds | at most 0 | 0 | 0 | 0 | 0 |
| mismatch_untrimmed_ps | ps | reported | 2.29 | 1.91 | 2.36 | 1.73 |
| pulse_width_distortion_ps | ps | reported | 0.5848 | 0.4938 | 0.5435 | 0.4618 |
| clock_high_plus4_trimmed_ps | ps | at most 3 | 0.2103 | 0.1536 | 0.2893 | 0.0484 |
| clock_high_minus4_trimmed_ps | ps | at most 3 | 0.0967 | 0.0377 | 0.2266 | 0.2598 |
| clock_high_plus4_fail | flag | at most 0 | 0 | 0 | 0 | 0 |
| clock_high_minus4_fail | flag | at most 0 | 0 | 0 | 0 | 0 |
| nominal_code | code | reported | 70 | 69 | 70 | 69 |
| CPU s of the run | s | | 292 | 239 | 325 | 338 |

## Misses and failures

- Miss: driver at ss, -40 °C: cm_ripple_mvpp = 20.43 mVpp against at most 20 (the pad's common-mode ripple aim), 0.4346 mVpp over (`signoff sim corners/bastap_crossed.toml driver --corner ss_cold`)
- Miss: driver at ff, 125 °C, 0.665 V: cm_ripple_mvpp = 20.87 mVpp against at most 20 (the pad's common-mode ripple aim), 0.8699 mVpp over (`signoff sim corners/bastap_crossed.toml driver --corner ff_hot_low`)
- Miss: driver at ff, R and C +10 %: cm_ripple_mvpp = 29.56 mVpp against at most 20 (the pad's common-mode ripple aim), 9.56 mVpp over (`signoff sim corners/bastap_crossed.toml driver --corner ff_rc_high`)
- Miss: driver at tt, IREF -10 %: cm_ripple_mvpp = 24.99 mVpp against at most 20 (the pad's common-mode ripple aim), 4.99 mVpp over (`signoff sim signoff/bastap.toml driver --corner tt --at irefscale=0.9`)
- Miss: driver at tt, IREF +10 %: cm_ripple_mvpp = 22.70 mVpp against at most 20 (the pad's common-mode ripple aim), 2.70 mVpp over (`signoff sim signoff/bastap.toml driver --corner tt --at irefscale=1.1`)
- Miss: driver at ff, IREF -10 %: cm_ripple_mvpp = 31.24 mVpp against at most 20 (the pad's common-mode ripple aim), 11.24 mVpp over (`signoff sim signoff/bastap.toml driver --corner ff --at irefscale=0.9`)
- Miss: driver at ff, IREF +10 %: cm_ripple_mvpp = 31.04 mVpp against at most 20 (the pad's common-mode ripple aim), 11.04 mVpp over (`signoff sim signoff/bastap.toml driver --corner ff --at irefscale=1.1`)

## CPU time

The 50 runs took 7446 CPU s in all (ngspice and signoff, children included), as listed under each testbench above.
