# Doubled wires

Every local net carries 0.15 fF of wire times wscale, and the SPICE levels add their estimated routes times wscale. This page sets each block testbench beside itself at wscale 1 and 2, at tt, ss and ff. Every figure comes from transistors (schematic netlists of the leaf cells), and each column is one run of `signoff sim signoff/bastap.toml BENCH --corner CORNER --at wscale=N`.

The change in margin is the wscale 2 margin less the wscale 1 margin against the limit or aim, so a negative change means the doubled wires cost margin. For a reported figure without a limit the change in its value is given. A figure in bold misses its limit or aim.

Run `make wires` to repeat the runs (kept in build/wires) and rewrite this page. Each testbench below names the revision that its runs were made on.

## Results

### clkgen

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wck_freq_mhz | MHz | 780.25 to 782.25 | 781.25 | 781.25 | -0.001 | 781.25 | 781.25 | +0.001 | 781.25 | 781.25 | +0 |
| ui_mismatch_ps_code0 | ps | at most 0 | -13.27 | -12.24 | -1.03 | -29.58 | -37.92 | +8.34 | -8.91 | -7.34 | -1.56 |
| ui_mismatch_ps_code127 | ps | at least 0 | 10.61 | 10.80 | +0.182 | 30.76 | 61.07 | +30.30 | 6.08 | 5.57 | -0.509 |
| ui_mismatch_ps_code64 | ps | reported | -1.45 | -0.0422 | +1.40 (value) | -1.24 | 4.47 | +5.71 (value) | -1.48 | -0.4889 | +0.987 (value) |
| ck_duty_pct | % | reported | 49.06 | 49.95 | +0.894 (value) | 49.21 | 52.78 | +3.58 (value) | 49.03 | 49.65 | +0.623 (value) |
| ck_skew_ps | ps | reported | 1.02 | 0.902 | -0.12 (value) | 0.461 | -1.41 | -1.87 (value) | 1.04 | 1.01 | -0.027 (value) |
| wck_delay_ps | ps | reported | 135.71 | 153.99 | +18.28 (value) | 187.72 | 213.89 | +26.17 (value) | 100.79 | 113.33 | +12.54 (value) |
| clkgen_power_uw | µW | reported | 533.14 | 617.80 | +84.66 (value) | 454.34 | 502.60 | +48.26 (value) | 613.99 | 715.56 | +101.57 (value) |
| CPU s of the run | s | | 63 | 69 |  | 63 | 64 |  | 47 | 49 |  |

### dcc_range

Runs made on revision ea2b4fb.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | 11.30 | 9.59 | -1.71 | 23.82 | **FAILED** | none | **7.47 (misses by 0.525)** | **5.97 (misses by 2.03)** | -1.50 |
| trim_range_down_ps | ps | at most -8 | -11.10 | -10.84 | -0.264 | -23.07 | **FAILED** | none | **-7.40 (misses by 0.5954)** | **-6.80 (misses by 1.20)** | -0.606 |
| trim_step_min_ps | ps | at least 0 | **-0.33 (misses by 0.33)** | 0.085 | +0.415 | **-0.6 (misses by 0.6)** | **FAILED** | none | **-0.135 (misses by 0.135)** | 0.06 | +0.195 |
| trim_step_max_ps | ps | at most 0.4 | 0.25 | **1.14 (misses by 0.735)** | -0.885 | **0.555 (misses by 0.155)** | **FAILED** | none | 0.18 | **0.79 (misses by 0.39)** | -0.61 |
| ui_mismatch_nominal_ps | ps | reported | -2.65 | -0.815 | +1.83 (value) | -1.70 | **FAILED** | none | -2.44 | -0.95 | +1.49 (value) |
| trim_step_mean_ps | ps | reported | 0.1764 | 0.1608 | -0.0156 (value) | 0.3692 | **FAILED** | none | 0.1172 | 0.1005 | -0.0166 (value) |
| CPU s of the run | s | | 523 | 518 |  | 537 | 568 |  | 549 | 536 |  |

### serializer

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_checked | bits | at least 128 | 128 | 128 | +0 | 128 | 128 | +0 | 128 | 128 | +0 |
| rank0_setup_ps | ps | at least 15 | 489.64 | 488.61 | -1.03 | 339.56 | 338.53 | -1.03 | 559.77 | 558.75 | -1.03 |
| rank0_hold_ps | ps | at least 15 | 150.35 | 151.38 | +1.03 | 300.45 | 301.48 | +1.03 | 80.18 | 81.21 | +1.03 |
| serializer_uw | µW | reported | 147.61 | 173.21 | +25.60 (value) | 135.62 | 159.14 | +23.52 (value) | 171.44 | 199.57 | +28.13 (value) |
| CPU s of the run | s | | 156 | 154 |  | 170 | 163 |  | 161 | 144 |  |

### crossing

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| l1_missed | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 48 | 48 | 48 | +0 | 48 | 48 | +0 | 48 | 48 | +0 |
| e_setup_ps | ps | at least 15 | 54.28 | 51.85 | -2.42 | 46.90 | 42.38 | -4.53 | 58.57 | 56.83 | -1.74 |
| o_setup_ps | ps | at least 15 | 54.17 | 51.53 | -2.64 | 45.71 | 39.96 | -5.75 | 58.51 | 56.77 | -1.73 |
| e_hold_ps | ps | at least 15 | 20.59 | 23.79 | +3.20 | 26.14 | 31.50 | +5.36 | 17.20 | 19.37 | +2.17 |
| o_hold_ps | ps | at least 15 | 20.52 | 23.70 | +3.18 | 26.16 | 31.73 | +5.57 | 17.13 | 19.35 | +2.21 |
| l1e_setup_ps | ps | at least 15 | 28.92 | 25.69 | -3.23 | 23.89 | 16.59 | -7.30 | 31.64 | 29.35 | -2.30 |
| l1o_setup_ps | ps | at least 15 | 30.56 | 28.52 | -2.05 | 24.70 | 17.32 | -7.38 | 32.79 | 31.27 | -1.52 |
| entry_setup_ps | ps | at least 15 | 28.92 | 25.69 | -3.23 | 23.89 | 16.59 | -7.30 | 31.64 | 29.35 | -2.30 |
| entry_hold_ps | ps | at least 15 | 20.52 | 23.70 | +3.18 | 26.14 | 31.50 | +5.36 | 17.13 | 19.35 | +2.21 |
| a_slot_setup_ps | ps | at least 15 | 29.11 | 25.94 | -3.17 | 23.89 | 16.59 | -7.30 | 31.69 | 29.59 | -2.10 |
| b_slot_setup_ps | ps | at least 15 | 28.92 | 25.69 | -3.23 | 24.23 | 17.49 | -6.74 | 31.64 | 29.35 | -2.30 |
| ckd_delay_ps | ps | reported | 21.63 | 24.51 | +2.88 (value) | 29.68 | 32.86 | +3.19 (value) | 15.44 | 17.43 | +1.99 (value) |
| CPU s of the run | s | | 127 | 131 |  | 132 | 122 |  | 183 | 184 |  |

### ffe_delay

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 357 | 357 | 357 | +0 | 357 | 357 | +0 | 357 | 357 | +0 |
| entry_setup_margin_ps | ps | at least 15 | 46 | 47 | +1.00 | 49 | 48 | -1.00 | 44 | 44 | +0 |
| entry_hold_margin_ps | ps | at least 15 | 30 | 29 | -1.00 | 26 | 24 | -2.00 | 33 | 32 | -1.00 |
| tap_skew_ps | ps | reported | 0.207 | 0.24 | +0.033 (value) | 0.276 | 0.769 | +0.493 (value) | 0.187 | 0.199 | +0.012 (value) |
| tap_offset_max_ps | ps | reported | 0.02096 | 0.02415 | +0.00319 (value) | 0.01995 | 0.06196 | +0.042 (value) | 0.01806 | 0.02316 | +0.0051 (value) |
| tap_jitter_ps | ps | reported | 0.685 | 1.25 | +0.57 (value) | 3.29 | 9.90 | +6.61 (value) | 0.297 | 0.384 | +0.087 (value) |
| clock_to_tap_ps | ps | reported | 42.67 | 49.64 | +6.97 (value) | 56.74 | 64.56 | +7.82 (value) | 32.29 | 37.49 | +5.20 (value) |
| CPU s of the run | s | | 285 | 285 |  | 276 | 289 |  | 398 | 390 |  |

### mux_settle

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a_margin_ps | ps | at least 15 | 41.37 | 37.48 | -3.89 | 32.43 | 26.45 | -5.98 | 46.80 | 44.38 | -2.42 |
| b_margin_ps | ps | at least 15 | 45.88 | 42.33 | -3.55 | 39.05 | 33.98 | -5.06 | 50.32 | 47.74 | -2.57 |
| a_settle_ps | ps | reported | 23.63 | 27.52 | +3.89 (value) | 32.57 | 38.55 | +5.98 (value) | 18.20 | 20.62 | +2.42 (value) |
| b_settle_ps | ps | reported | 19.12 | 22.67 | +3.55 (value) | 25.95 | 31.02 | +5.06 (value) | 14.68 | 17.26 | +2.57 (value) |
| CPU s of the run | s | | 21 | 22 |  | 23 | 24 |  | 20 | 17 |  |

### driver

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| return_loss_db | dB | at least 10 | 13.34 | 12.90 | -0.444 | 12.29 | 11.89 | -0.401 | 14.05 | 13.61 | -0.443 |
| deemphasis_db | dB | at least 8 | 22.89 | 22.90 | +0.0086 | 22.12 | 22.03 | -0.0879 | 23.09 | 23.11 | +0.0157 |
| swing_mvppd | mVppd | reported | 378.26 | 378.21 | -0.044 (value) | 377.61 | 378.10 | +0.49 (value) | 368.42 | 368.39 | -0.028 (value) |
| vtail_min_v | V | reported | 0.1699 | 0.1698 | -0.000127 (value) | 0.1486 | 0.1556 | +0.00697 (value) | 0.2159 | 0.2095 | -0.00648 (value) |
| vtail_static_v | V | reported | 0.2954 | 0.2956 | +0.000112 (value) | 0.2409 | 0.2422 | +0.00128 (value) | 0.3514 | 0.3513 | -8.6e-05 (value) |
| driver_ma | mA | reported | 8.23 | 8.26 | +0.0358 (value) | 7.90 | 7.92 | +0.0216 (value) | 8.46 | 8.49 | +0.0358 (value) |
| vb_ripple_mv | mV | reported | 0.5007 | 0.4354 | -0.0653 (value) | 0.3377 | 0.2034 | -0.134 (value) | 0.6148 | 0.6157 | +0.0009 (value) |
| tail_gate_ripple_mv | mV | reported | 2.45 | 2.53 | +0.0736 (value) | 2.04 | 2.22 | +0.184 (value) | 2.55 | 2.70 | +0.145 (value) |
| CPU s of the run | s | | 30 | 26 |  | 36 | 30 |  | 32 | 35 |  |

### detector

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| detector_cases | decisions | at least 4 | 4 | 4 | +0 | 4 | 4 | +0 | 4 | 4 | +0 |
| CPU s of the run | s | | 12 | 10 |  | 12 | 11 |  | 12 | 11 |  |

### word_source_check

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| word_errors | words | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| undecided_samples | samples | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits | bits | at least 256 | 256 | 256 | +0 | 256 | 256 | +0 | 256 | 256 | +0 |
| launch_delay_ps | ps | reported | 166.99 | 172.78 | +5.79 (value) | 296.49 | 302.93 | +6.44 (value) | 96.32 | 101.47 | +5.15 (value) |
| CPU s of the run | s | | 9 | 8 |  | 8 | 8 |  | 8 | 9 |  |

### lane

Both columns come from one run, the CI run of revision a0bb4e5 (signoff run signoff/bastap.toml), made before the junction areas, with the lane's whole transistor deck at ss.

| Figure | Unit | Limit or aim | ss wscale 1 | ss wscale 2 | change in margin |
|---|---|---|---|---|---|
| errors | bits | at most 0 | 0 | **2 (misses by 2)** | -2.00 |
| bits | bits | at least 127 | 128 | 128 | +0 |
| eye_height_mv | mV | at least 35 | 87.47 | **-22.97 (misses by 57.97)** | -110.44 |
| eye_width_ui | UI | at least 0.35 | 0.8896 | **0 (misses by 0.35)** | -0.89 |
| model_error_pct | % | at most 20 | 4.68 | not in the run | none |
| rank0_setup_ps | ps | at least 15 | 306.76 | 297.29 | -9.47 |
| rank0_hold_ps | ps | at least 15 | 317.11 | 323.21 | +6.10 |

### duty

The duty testbench was not run with doubled wires (WIRES_DUTY was not set). Its 16 seeds at three corners cost about 55 CPU minutes. Run `make wires WIRES_DUTY=1` to add it.

## Misses and failures

- Miss: dcc_range at ff, wscale 1: trim_range_up_ps = 7.47 ps against at least 8, 0.525 ps short
- Miss: dcc_range at ff, wscale 2: trim_range_up_ps = 5.97 ps against at least 8, 2.03 ps short
- Miss: dcc_range at ff, wscale 1: trim_range_down_ps = -7.40 ps against at most -8, 0.5954 ps over
- Miss: dcc_range at ff, wscale 2: trim_range_down_ps = -6.80 ps against at most -8, 1.20 ps over
- Miss: dcc_range at tt, wscale 1: trim_step_min_ps = -0.33 ps against at least 0, 0.33 ps short
- Miss: dcc_range at ss, wscale 1: trim_step_min_ps = -0.6 ps against at least 0, 0.6 ps short
- Miss: dcc_range at ff, wscale 1: trim_step_min_ps = -0.135 ps against at least 0, 0.135 ps short
- Miss: dcc_range at tt, wscale 2: trim_step_max_ps = 1.14 ps against at most 0.4, 0.735 ps over
- Miss: dcc_range at ss, wscale 1: trim_step_max_ps = 0.555 ps against at most 0.4, 0.155 ps over
- Miss: dcc_range at ff, wscale 2: trim_step_max_ps = 0.79 ps against at most 0.4, 0.39 ps over
- Miss: lane at ss wscale=2: errors = 2 bits against at most 0, 2 bits over
- Miss: lane at ss wscale=2: eye_height_mv = -22.97 mV against at least 35, 57.97 mV short
- Miss: lane at ss wscale=2: eye_width_ui = 0 UI against at least 0.35, 0.35 UI short
- Failure: dcc_range at ss, wscale 2: signoff sim exited with 1: dcc_range ss wscale=2.0: the measure fall_b, fall_a found nothing, and other figures rest on it; see build/wires/dcc_range/ss_w2/spec/dcc_range/ss_wscale_2.0/ru

## CPU time

The 54 block runs took 7771 CPU s in all (ngspice and signoff, children included).
