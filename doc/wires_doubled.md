# Doubled wires

Every local net carries 0.15 fF of wire times wscale, and the SPICE levels add their estimated routes times wscale. This page sets each block testbench beside itself at wscale 1 and 2, at tt, ss and ff. Every figure comes from transistors (schematic netlists of the leaf cells), and each column is one run of `signoff sim signoff/bastap.toml BENCH --corner CORNER --at wscale=N`.

The change in margin is the wscale 2 margin less the wscale 1 margin against the limit or aim, so a negative change means the doubled wires cost margin. For a reported figure without a limit the change in its value is given. A figure in bold misses its limit or aim.

Run `make wires` to repeat the runs (kept in build/wires) and rewrite this page. Each testbench below names the revision that its runs were made on.

## Results

### clkgen

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wck_freq_mhz | MHz | 780.25 to 782.25 | 781.25 | 781.25 | +0 | 781.25 | 781.25 | +0 | 781.25 | 781.25 | +0 |
| ui_mismatch_ps_code0 | ps | at most 0 | -6.43 | -4.78 | -1.66 | -13.95 | -14.58 | +0.628 | -4.16 | -2.55 | -1.60 |
| ui_mismatch_ps_code127 | ps | at least 0 | 9.54 | 9.42 | -0.117 | 19.68 | 24.32 | +4.64 | 6.12 | 5.68 | -0.434 |
| ui_mismatch_ps_code64 | ps | reported | 1.64 | 2.50 | +0.86 (value) | 2.94 | 4.81 | +1.88 (value) | 1.03 | 1.66 | +0.629 (value) |
| ck_duty_pct | % | reported | 50.99 | 51.54 | +0.555 (value) | 51.87 | 53.07 | +1.20 (value) | 50.60 | 51.00 | +0.399 (value) |
| ck_skew_ps | ps | reported | -0.35 | -0.476 | -0.126 (value) | -1.13 | -1.89 | -0.754 (value) | -0.133 | -0.172 | -0.039 (value) |
| wck_delay_ps | ps | reported | 142.06 | 163.30 | +21.24 (value) | 197.66 | 227.99 | +30.32 (value) | 104.96 | 119.55 | +14.58 (value) |
| clkgen_power_uw | µW | reported | 564.06 | 652.45 | +88.39 (value) | 485.71 | 540.16 | +54.45 (value) | 645.85 | 750.59 | +104.75 (value) |
| CPU s of the run | s | | 89 | 86 |  | 73 | 87 |  | 96 | 86 |  |

### dcc_range

Runs made on revision ff28e37 and ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | **7.85 (misses by 0.15)** | **6.72 (misses by 1.28)** | -1.12 | 17.56 | 27.60 | +10.04 | **5.09 (misses by 2.91)** | **4.04 (misses by 3.96)** | -1.05 |
| trim_range_down_ps | ps | at most -8 | -8.04 | **-7.10 (misses by 0.899)** | -0.941 | -18.27 | -25.95 | +7.68 | **-5.22 (misses by 2.78)** | **-4.24 (misses by 3.76)** | -0.985 |
| trim_step_min_ps | ps | at least 0 | 0.09 | 0.07 | -0.02 | 0.185 | 0.02 | -0.165 | 0.06 | 0.04 | -0.02 |
| trim_step_max_ps | ps | at most 0.4 | 0.17 | 0.315 | -0.145 | 0.3795 | **1.53 (misses by 1.13)** | -1.15 | 0.13 | 0.195 | -0.065 |
| ui_mismatch_nominal_ps | ps | reported | -0.52 | 0.775 | +1.29 (value) | 1.44 | 3.62 | +2.19 (value) | -0.69 | 0.445 | +1.14 (value) |
| trim_step_mean_ps | ps | reported | 0.1251 | 0.1089 | -0.0163 (value) | 0.2821 | 0.4216 | +0.14 (value) | 0.08119 | 0.06513 | -0.0161 (value) |
| CPU s of the run | s | | 608 | 578 |  | 594 | 585 |  | 618 | 487 |  |

### serializer

Runs made on revision ff28e37 and ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_checked | bits | at least 128 | 128 | 128 | +0 | 128 | 128 | +0 | 128 | 128 | +0 |
| rank0_setup_ps | ps | at least 15 | 489.64 | 488.61 | -1.03 | 339.56 | 338.53 | -1.03 | 559.77 | 558.75 | -1.03 |
| rank0_hold_ps | ps | at least 15 | 150.35 | 151.38 | +1.03 | 300.45 | 301.48 | +1.03 | 80.18 | 81.21 | +1.03 |
| serializer_uw | µW | reported | 147.61 | 173.21 | +25.60 (value) | 135.62 | 159.14 | +23.52 (value) | 171.44 | 199.57 | +28.13 (value) |
| CPU s of the run | s | | 168 | 180 |  | 184 | 179 |  | 149 | 161 |  |

### crossing

Runs made on revision ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| l1_missed | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 48 | 48 | 48 | +0 | 48 | 48 | +0 | 48 | 48 | +0 |
| e_setup_ps | ps | at least 15 | 53.52 | 50.59 | -2.92 | 45.97 | 41.01 | -4.96 | 57.90 | 55.80 | -2.10 |
| o_setup_ps | ps | at least 15 | 53.40 | 50.16 | -3.24 | 44.62 | 38.48 | -6.14 | 57.84 | 55.74 | -2.10 |
| e_hold_ps | ps | at least 15 | 22.09 | 26.15 | +4.06 | 28.73 | 35.12 | +6.40 | 18.03 | 20.77 | +2.75 |
| o_hold_ps | ps | at least 15 | 22.02 | 26.10 | +4.08 | 28.86 | 35.23 | +6.38 | 17.94 | 20.75 | +2.80 |
| l1e_setup_ps | ps | at least 15 | 26.93 | 23.98 | -2.95 | 21.21 | **14.72 (misses by 0.28)** | -6.49 | 30.04 | 27.94 | -2.10 |
| l1o_setup_ps | ps | at least 15 | 29.19 | 27.44 | -1.76 | 23.05 | 15.87 | -7.18 | 31.68 | 30.35 | -1.33 |
| entry_setup_ps | ps | at least 15 | 26.93 | 23.98 | -2.95 | 21.21 | **14.72 (misses by 0.28)** | -6.49 | 30.04 | 27.94 | -2.10 |
| entry_hold_ps | ps | at least 15 | 22.02 | 26.10 | +4.08 | 28.73 | 35.12 | +6.40 | 17.94 | 20.75 | +2.80 |
| a_slot_setup_ps | ps | at least 15 | 27.16 | 24.23 | -2.93 | 21.21 | **14.72 (misses by 0.28)** | -6.49 | 30.28 | 28.21 | -2.07 |
| b_slot_setup_ps | ps | at least 15 | 26.93 | 23.98 | -2.95 | 21.42 | **14.75 (misses by 0.253)** | -6.68 | 30.04 | 27.94 | -2.10 |
| ckd_delay_ps | ps | reported | 21.75 | 24.48 | +2.72 (value) | 29.60 | 32.70 | +3.10 (value) | 15.69 | 17.61 | +1.92 (value) |
| CPU s of the run | s | | 128 | 102 |  | 103 | 110 |  | 118 | 131 |  |

### ffe_delay

Runs made on revision ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 357 | 357 | 357 | +0 | 357 | 357 | +0 | 357 | 357 | +0 |
| entry_setup_margin_ps | ps | at least 15 | 46 | 46 | +0 | 48 | 47 | -1.00 | 44 | 44 | +0 |
| entry_hold_margin_ps | ps | at least 15 | 30 | 29 | -1.00 | 25 | 24 | -1.00 | 33 | 32 | -1.00 |
| tap_skew_ps | ps | reported | 0.234 | 0.259 | +0.025 (value) | 0.313 | 0.384 | +0.071 (value) | 0.229 | 0.225 | -0.004 (value) |
| tap_offset_max_ps | ps | reported | 0.03312 | 0.0354 | +0.00227 (value) | 0.03157 | 0.05154 | +0.02 (value) | 0.03047 | 0.03351 | +0.00304 (value) |
| tap_jitter_ps | ps | reported | 0.489 | 0.729 | +0.24 (value) | 1.70 | 4.34 | +2.64 (value) | 0.369 | 0.44 | +0.071 (value) |
| clock_to_tap_ps | ps | reported | 40.41 | 46.74 | +6.33 (value) | 54.03 | 61.41 | +7.38 (value) | 30.58 | 35.27 | +4.69 (value) |
| CPU s of the run | s | | 237 | 236 |  | 221 | 233 |  | 259 | 233 |  |

### mux_settle

Runs made on revision ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a_margin_ps | ps | at least 15 | 41.37 | 37.48 | -3.89 | 32.43 | 26.45 | -5.98 | 46.80 | 44.38 | -2.42 |
| b_margin_ps | ps | at least 15 | 45.88 | 42.33 | -3.55 | 39.05 | 33.98 | -5.06 | 50.32 | 47.74 | -2.57 |
| a_settle_ps | ps | reported | 23.63 | 27.52 | +3.89 (value) | 32.57 | 38.55 | +5.98 (value) | 18.20 | 20.62 | +2.42 (value) |
| b_settle_ps | ps | reported | 19.12 | 22.67 | +3.55 (value) | 25.95 | 31.02 | +5.06 (value) | 14.68 | 17.26 | +2.57 (value) |
| CPU s of the run | s | | 13 | 12 |  | 14 | 14 |  | 14 | 12 |  |

### driver

Runs made on revision ff28e37-dirty.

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
| CPU s of the run | s | | 22 | 22 |  | 22 | 20 |  | 23 | 22 |  |

### detector

Runs made on revision ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| detector_cases | decisions | at least 4 | 4 | 4 | +0 | 4 | 4 | +0 | 4 | 4 | +0 |
| CPU s of the run | s | | 8 | 9 |  | 8 | 12 |  | 8 | 8 |  |

### word_source_check

Runs made on revision ff28e37-dirty.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| word_errors | words | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| undecided_samples | samples | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits | bits | at least 256 | 256 | 256 | +0 | 256 | 256 | +0 | 256 | 256 | +0 |
| launch_delay_ps | ps | reported | 166.99 | 172.78 | +5.79 (value) | 296.49 | 302.93 | +6.44 (value) | 96.32 | 101.47 | +5.15 (value) |
| CPU s of the run | s | | 6 | 5 |  | 5 | 6 |  | 6 | 6 |  |

### lane

Both columns come from one run, the CI run of revision 14b2f7b, with the lane's whole transistor deck at ss.

| Figure | Unit | Limit or aim | ss wscale 1 | ss wscale 2 | change in margin |
|---|---|---|---|---|---|
| errors | bits | at most 0 | 0 | 0 | +0 |
| bits | bits | at least 127 | 128 | 128 | +0 |
| eye_height_mv | mV | at least 35 | 86.68 | 71.65 | -15.03 |
| eye_width_ui | UI | at least 0.35 | 0.8628 | 0.8569 | -0.00587 |
| model_error_pct | % | at most 20 | 5.28 | not in the run | none |
| rank0_setup_ps | ps | at least 15 | 320.87 | 311.39 | -9.48 |
| rank0_hold_ps | ps | at least 15 | 317.00 | 323.06 | +6.06 |

### duty

The duty testbench was not run with doubled wires (WIRES_DUTY was not set). Its 16 seeds at three corners cost about 55 CPU minutes. Run `make wires WIRES_DUTY=1` to add it.

## Misses and failures

- Miss: dcc_range at tt, wscale 1: trim_range_up_ps = 7.85 ps against at least 8, 0.15 ps short
- Miss: dcc_range at tt, wscale 2: trim_range_up_ps = 6.72 ps against at least 8, 1.28 ps short
- Miss: dcc_range at ff, wscale 1: trim_range_up_ps = 5.09 ps against at least 8, 2.91 ps short
- Miss: dcc_range at ff, wscale 2: trim_range_up_ps = 4.04 ps against at least 8, 3.96 ps short
- Miss: dcc_range at tt, wscale 2: trim_range_down_ps = -7.10 ps against at most -8, 0.899 ps over
- Miss: dcc_range at ff, wscale 1: trim_range_down_ps = -5.22 ps against at most -8, 2.78 ps over
- Miss: dcc_range at ff, wscale 2: trim_range_down_ps = -4.24 ps against at most -8, 3.76 ps over
- Miss: dcc_range at ss, wscale 2: trim_step_max_ps = 1.53 ps against at most 0.4, 1.13 ps over
- Miss: crossing at ss, wscale 2: l1e_setup_ps = 14.72 ps against at least 15, 0.28 ps short
- Miss: crossing at ss, wscale 2: entry_setup_ps = 14.72 ps against at least 15, 0.28 ps short
- Miss: crossing at ss, wscale 2: a_slot_setup_ps = 14.72 ps against at least 15, 0.28 ps short
- Miss: crossing at ss, wscale 2: b_slot_setup_ps = 14.75 ps against at least 15, 0.253 ps short

## CPU time

The 54 block runs took 7415 CPU s in all (ngspice and signoff, children included).
