# Doubled wires

Every local net carries 0.15 fF of wire times wscale, and the SPICE levels add their estimated routes times wscale. This page sets each block testbench beside itself at wscale 1 and 2, at tt, ss and ff. Every figure comes from transistors (schematic netlists of the leaf cells), and each column is one run of `signoff sim signoff/bastap.toml BENCH --corner CORNER --at wscale=N`.

The change in margin is the wscale 2 margin less the wscale 1 margin against the limit or aim, so a negative change means the doubled wires cost margin. For a reported figure without a limit the change in its value is given. A figure in bold misses its limit or aim.

Run `make wires` to repeat the runs (kept in build/wires) and rewrite this page. Each testbench below names the revision that its runs were made on.

## Results

### clkgen

Runs made on revision 091a043.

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
| CPU s of the run | s | | 31 | 32 |  | 32 | 32 |  | 32 | 32 |  |

### dcc_range

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | **7.85 (misses by 0.15)** | **6.72 (misses by 1.28)** | -1.12 | 17.56 | 27.60 | +10.04 | **5.09 (misses by 2.91)** | **4.04 (misses by 3.96)** | -1.05 |
| trim_range_down_ps | ps | at most -8 | -8.04 | **-7.10 (misses by 0.899)** | -0.941 | -18.27 | -25.95 | +7.68 | **-5.22 (misses by 2.78)** | **-4.24 (misses by 3.76)** | -0.985 |
| trim_step_min_ps | ps | at least 0 | 0.09 | 0.07 | -0.02 | 0.185 | 0.02 | -0.165 | 0.06 | 0.04 | -0.02 |
| trim_step_max_ps | ps | at most 0.4 | 0.17 | 0.315 | -0.145 | 0.3795 | **1.53 (misses by 1.13)** | -1.15 | 0.13 | 0.195 | -0.065 |
| ui_mismatch_nominal_ps | ps | reported | -0.52 | 0.775 | +1.29 (value) | 1.44 | 3.62 | +2.19 (value) | -0.69 | 0.445 | +1.14 (value) |
| trim_step_mean_ps | ps | reported | 0.1251 | 0.1089 | -0.0163 (value) | 0.2821 | 0.4216 | +0.14 (value) | 0.08119 | 0.06513 | -0.0161 (value) |
| CPU s of the run | s | | 212 | 210 |  | 207 | 208 |  | 232 | 215 |  |

### serializer

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_checked | bits | at least 128 | 128 | 128 | +0 | 128 | 128 | +0 | 128 | 128 | +0 |
| rank0_setup_ps | ps | at least 15 | 403.83 | 402.99 | -0.837 | 213.75 | 212.91 | -0.835 | 504.97 | 504.13 | -0.838 |
| rank0_hold_ps | ps | at least 15 | 236.15 | 236.99 | +0.833 | 426.26 | 427.09 | +0.832 | 134.99 | 135.82 | +0.834 |
| serializer_uw | µW | reported | 157.24 | 192.64 | +35.41 (value) | 143.88 | 175.98 | +32.10 (value) | 182.22 | 221.38 | +39.16 (value) |
| CPU s of the run | s | | 72 | 73 |  | 80 | 78 |  | 66 | 65 |  |

### crossing

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| l1_missed | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 48 | 48 | 48 | +0 | 48 | 48 | +0 | 48 | 48 | +0 |
| e_setup_ps | ps | at least 15 | 52.65 | 48.90 | -3.75 | 44.78 | 38.61 | -6.17 | 57.27 | 54.58 | -2.69 |
| o_setup_ps | ps | at least 15 | 52.52 | 48.20 | -4.32 | 43.30 | 35.73 | -7.57 | 57.21 | 54.52 | -2.70 |
| e_hold_ps | ps | at least 15 | 22.78 | 27.48 | +4.70 | 29.78 | 37.19 | +7.41 | 18.50 | 21.66 | +3.17 |
| o_hold_ps | ps | at least 15 | 22.72 | 27.49 | +4.77 | 29.93 | 37.51 | +7.58 | 18.41 | 21.68 | +3.26 |
| l1e_setup_ps | ps | at least 15 | 26.93 | 23.95 | -2.97 | 20.90 | **13.15 (misses by 1.85)** | -7.75 | 30.04 | 27.93 | -2.11 |
| l1o_setup_ps | ps | at least 15 | 29.19 | 27.37 | -1.82 | 22.35 | **13.45 (misses by 1.55)** | -8.89 | 31.69 | 30.35 | -1.34 |
| entry_setup_ps | ps | at least 15 | 26.93 | 23.95 | -2.97 | 20.90 | **13.15 (misses by 1.85)** | -7.75 | 30.04 | 27.93 | -2.11 |
| entry_hold_ps | ps | at least 15 | 22.72 | 27.48 | +4.77 | 29.78 | 37.19 | +7.41 | 18.41 | 21.66 | +3.25 |
| a_slot_setup_ps | ps | at least 15 | 27.16 | 24.18 | -2.98 | 20.90 | **13.15 (misses by 1.85)** | -7.75 | 30.28 | 28.19 | -2.09 |
| b_slot_setup_ps | ps | at least 15 | 26.93 | 23.95 | -2.97 | 21.22 | **13.50 (misses by 1.50)** | -7.72 | 30.04 | 27.93 | -2.11 |
| ckd_delay_ps | ps | reported | 21.75 | 24.48 | +2.72 (value) | 29.60 | 32.69 | +3.09 (value) | 15.68 | 17.61 | +1.93 (value) |
| CPU s of the run | s | | 51 | 52 |  | 57 | 57 |  | 70 | 67 |  |

### ffe_delay

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 357 | 357 | 357 | +0 | 357 | 357 | +0 | 357 | 357 | +0 |
| entry_setup_margin_ps | ps | at least 15 | 46 | 46 | +0 | 48 | 47 | -1.00 | 44 | 44 | +0 |
| entry_hold_margin_ps | ps | at least 15 | 30 | 29 | -1.00 | 25 | 24 | -1.00 | 33 | 32 | -1.00 |
| tap_skew_ps | ps | reported | 0.234 | 0.259 | +0.025 (value) | 0.313 | 0.384 | +0.071 (value) | 0.229 | 0.224 | -0.005 (value) |
| tap_offset_max_ps | ps | reported | 0.03312 | 0.0354 | +0.00227 (value) | 0.03157 | 0.05154 | +0.02 (value) | 0.03047 | 0.03352 | +0.00305 (value) |
| tap_jitter_ps | ps | reported | 0.489 | 0.729 | +0.24 (value) | 1.70 | 4.34 | +2.64 (value) | 0.369 | 0.44 | +0.071 (value) |
| clock_to_tap_ps | ps | reported | 40.41 | 46.74 | +6.33 (value) | 54.03 | 61.41 | +7.38 (value) | 30.58 | 35.27 | +4.69 (value) |
| CPU s of the run | s | | 135 | 135 |  | 124 | 122 |  | 126 | 121 |  |

### mux_settle

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a_margin_ps | ps | at least 15 | 41.37 | 37.48 | -3.89 | 32.43 | 26.45 | -5.98 | 46.80 | 44.38 | -2.42 |
| b_margin_ps | ps | at least 15 | 45.88 | 42.33 | -3.55 | 39.05 | 33.98 | -5.06 | 50.32 | 47.74 | -2.57 |
| a_settle_ps | ps | reported | 23.63 | 27.52 | +3.89 (value) | 32.57 | 38.55 | +5.98 (value) | 18.20 | 20.62 | +2.42 (value) |
| b_settle_ps | ps | reported | 19.12 | 22.67 | +3.55 (value) | 25.95 | 31.02 | +5.06 (value) | 14.68 | 17.26 | +2.57 (value) |
| CPU s of the run | s | | 8 | 7 |  | 9 | 8 |  | 9 | 7 |  |

### driver

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| return_loss_db | dB | at least 10 | 13.34 | 12.90 | -0.444 | 12.29 | 11.89 | -0.401 | 14.05 | 13.61 | -0.443 |
| deemphasis_db | dB | at least 8 | 22.95 | 22.99 | +0.0374 | 22.24 | 22.19 | -0.0521 | 23.11 | 23.13 | +0.0217 |
| swing_mvppd | mVppd | reported | 378.26 | 378.24 | -0.013 (value) | 378.00 | 378.47 | +0.469 (value) | 368.44 | 368.41 | -0.034 (value) |
| vtail_min_v | V | reported | 0.1424 | 0.1391 | -0.00329 (value) | 0.1118 | 0.1127 | +0.000837 (value) | 0.1974 | 0.1924 | -0.00495 (value) |
| vtail_static_v | V | reported | 0.2954 | 0.2956 | +0.000195 (value) | 0.2423 | 0.2436 | +0.00134 (value) | 0.3515 | 0.3514 | -0.00011 (value) |
| driver_ma | mA | reported | 8.22 | 8.25 | +0.0323 (value) | 7.87 | 7.90 | +0.0296 (value) | 8.45 | 8.49 | +0.0343 (value) |
| vb_ripple_mv | mV | reported | 0.6238 | 0.6487 | +0.0249 (value) | 0.5439 | 0.542 | -0.0019 (value) | 0.6866 | 0.7464 | +0.0598 (value) |
| tail_gate_ripple_mv | mV | reported | 2.85 | 2.86 | +0.0142 (value) | 2.64 | 2.67 | +0.034 (value) | 2.78 | 2.95 | +0.171 (value) |
| CPU s of the run | s | | 32 | 28 |  | 25 | 24 |  | 26 | 26 |  |

### detector

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| detector_cases | decisions | at least 4 | 4 | 4 | +0 | 4 | 4 | +0 | 4 | 4 | +0 |
| CPU s of the run | s | | 6 | 7 |  | 6 | 8 |  | 7 | 7 |  |

### word_source_check

Runs made on revision 091a043.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| word_errors | words | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| undecided_samples | samples | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits | bits | at least 256 | 256 | 256 | +0 | 256 | 256 | +0 | 256 | 256 | +0 |
| launch_delay_ps | ps | reported | 216.88 | 227.11 | +10.23 (value) | 405.91 | 421.24 | +15.33 (value) | 136.90 | 143.84 | +6.94 (value) |
| launch_delay_max_ps | ps | reported | 237.50 | 247.74 | +10.24 (value) | 426.92 | 442.28 | +15.36 (value) | 137.01 | 143.94 | +6.93 (value) |
| cell_slope_rise_ps_per_ff | ps/fF | reported | 1.71 | 1.71 | +0 (value) | 2.56 | 2.56 | +0 (value) | 1.16 | 1.16 | +0 (value) |
| drive_slope_rise_ps_per_ff | ps/fF | reported | 1.71 | 1.71 | +0 (value) | 2.56 | 2.56 | +0 (value) | 1.16 | 1.16 | +0 (value) |
| cell_edge_rise_ps | ps | reported | 18.54 | 18.54 | +0 (value) | 27.89 | 27.89 | +0 (value) | 12.83 | 12.83 | +0 (value) |
| drive_edge_rise_ps | ps | reported | 22.26 | 22.26 | +0 (value) | 33.34 | 33.34 | +0 (value) | 15.14 | 15.14 | +0 (value) |
| drive_lag_ps | ps | reported | -1.97 | -1.97 | +0 (value) | 3.54 | 3.54 | +0 (value) | -5.54 | -5.54 | +0 (value) |
| CPU s of the run | s | | 5 | 5 |  | 6 | 5 |  | 5 | 5 |  |

### lane

Both columns come from one run, the CI run of revision ef31063 on a clean clone, with the lane's whole transistor deck at ss.

| Figure | Unit | Limit or aim | ss wscale 1 | ss wscale 2 | change in margin |
|---|---|---|---|---|---|
| errors | bits | at most 0 | 0 | 0 | +0 |
| bits | bits | at least 127 | 128 | 128 | +0 |
| eye_height_mv | mV | at least 35 | 87.89 | 83.07 | -4.81 |
| eye_width_ui | UI | at least 0.35 | 0.8692 | 0.9226 | +0.0534 |
| model_error_pct | % | at most 20 | 2.59 | not in the run | none |
| rank0_setup_ps | ps | at least 15 | 213.35 | 196.40 | -16.95 |
| rank0_hold_ps | ps | at least 15 | 425.39 | 440.94 | +15.55 |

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
- Miss: crossing at ss, wscale 2: l1e_setup_ps = 13.15 ps against at least 15, 1.85 ps short
- Miss: crossing at ss, wscale 2: l1o_setup_ps = 13.45 ps against at least 15, 1.55 ps short
- Miss: crossing at ss, wscale 2: entry_setup_ps = 13.15 ps against at least 15, 1.85 ps short
- Miss: crossing at ss, wscale 2: a_slot_setup_ps = 13.15 ps against at least 15, 1.85 ps short
- Miss: crossing at ss, wscale 2: b_slot_setup_ps = 13.50 ps against at least 15, 1.50 ps short

## CPU time

The 54 block runs took 3303 CPU s in all (ngspice and signoff, children included).
