# Doubled wires

Every local net carries 0.15 fF of wire times wscale, and the SPICE levels add their estimated routes times wscale. This page sets each block testbench beside itself at wscale 1 and 2, at tt, ss and ff. Every figure comes from transistors (schematic netlists of the leaf cells), and each column is one run of `signoff sim signoff/bastap.toml BENCH --corner CORNER --at wscale=N`.

The change in margin is the wscale 2 margin less the wscale 1 margin against the limit or aim, so a negative change means the doubled wires cost margin. For a reported figure without a limit the change in its value is given. A figure in bold misses its limit or aim.

Run `make wires` to repeat the runs (kept in build/wires) and rewrite this page. Each testbench below names the revision that its runs were made on.

## Results

### clkgen

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| wck_freq_mhz | MHz | 780.25 to 782.25 | 781.25 | 781.25 | +0 | 781.25 | 781.25 | -0.001 | 781.25 | 781.25 | +0 |
| ui_mismatch_ps_code0 | ps | at most 0 | -12.14 | -12.07 | -0.073 | -11.44 | -12.38 | +0.935 | -14.30 | -14.16 | -0.14 |
| ui_mismatch_ps_code127 | ps | at least 0 | 12.68 | 12.87 | +0.19 | 12.93 | 13.41 | +0.481 | 13.93 | 14.11 | +0.179 |
| ui_mismatch_ps_code64 | ps | reported | 0.3626 | 0.5159 | +0.153 (value) | 0.8742 | 0.7439 | -0.13 (value) | -0.06135 | 0.09935 | +0.161 (value) |
| ck_duty_pct | % | reported | 50.20 | 50.32 | +0.122 (value) | 50.55 | 50.47 | -0.0763 (value) | 49.94 | 50.04 | +0.1 (value) |
| ck_skew_ps | ps | reported | -0.41 | -0.307 | +0.103 (value) | -0.603 | -0.365 | +0.238 (value) | -0.285 | -0.235 | +0.05 (value) |
| wck_delay_ps | ps | reported | 141.71 | 163.25 | +21.53 (value) | 197.29 | 228.41 | +31.11 (value) | 104.76 | 119.56 | +14.80 (value) |
| clkgen_power_uw | µW | reported | 828.63 | 929.94 | +101.31 (value) | 721.96 | 809.60 | +87.64 (value) | 975.11 | 1087.28 | +112.17 (value) |
| CPU s of the run | s | | 35 | 36 |  | 36 | 35 |  | 37 | 38 |  |

### dcc_range

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | 12.38 | 12.44 | +0.06 | 12.25 | 12.65 | +0.405 | 13.95 | 14.04 | +0.09 |
| trim_range_down_ps | ps | at most -8 | -12.55 | -12.65 | +0.0988 | -12.42 | -12.87 | +0.457 | -14.27 | -14.25 | -0.0217 |
| trim_step_min_ps | ps | at least 0 | 0.16 | 0.16 | +0 | 0.15 | 0.15 | +0 | 0.13 | 0.14 | +0.01 |
| trim_step_max_ps | ps | at most 0.4 | 0.24 | 0.24 | +0 | 0.21 | 0.225 | -0.015 | 0.31 | 0.32 | -0.01 |
| ui_mismatch_nominal_ps | ps | reported | -0.04 | 0.39 | +0.43 (value) | 0.87 | 1.00 | +0.135 (value) | -0.3 | 0.12 | +0.42 (value) |
| trim_step_mean_ps | ps | reported | 0.1963 | 0.1976 | +0.00125 (value) | 0.1942 | 0.201 | +0.00679 (value) | 0.2222 | 0.2228 | +0.000537 (value) |
| CPU s of the run | s | | 628 | 577 |  | 573 | 548 |  | 576 | 659 |  |

### clock_path

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge_move_later_ps_max | ps | at most 0.2 | 0.0202 | 0.0269 | -0.0067 | 0.1194 | 0.1991 | -0.0797 | 0.0023 | 0.0049 | -0.0026 |
| duty_gain_min |  | at least 0.8 | 1.02 | 1.02 | +0.0065 | 1.10 | 1.16 | +0.0563 | 1.00 | 1.00 | +0.0026 |
| duty_gain_max |  | at most 1.2 | 1.02 | 1.02 | -0.0071 | 1.11 | 1.16 | -0.0589 | 1.00 | 1.00 | -0.0022 |
| swing_share_pct_min | % | at least 95 | 98.04 | 97.75 | -0.288 | 97.53 | 96.97 | -0.554 | 97.78 | 97.53 | -0.248 |
| ckp_to_ck_ps_rise | ps | reported | 47.29 | 50.70 | +3.40 (value) | 58.30 | 62.96 | +4.66 (value) | 39.73 | 42.22 | +2.49 (value) |
| CPU s of the run | s | | 135 | 139 |  | 152 | 148 |  | 133 | 126 |  |

### serializer

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_checked | bits | at least 128 | 128 | 128 | +0 | 128 | 128 | +0 | 128 | 128 | +0 |
| rank0_setup_ps | ps | at least 15 | 403.83 | 402.99 | -0.837 | 213.75 | 212.91 | -0.835 | 504.97 | 504.13 | -0.838 |
| rank0_hold_ps | ps | at least 15 | 236.15 | 236.99 | +0.833 | 426.26 | 427.09 | +0.832 | 134.99 | 135.82 | +0.834 |
| serializer_uw | µW | reported | 157.24 | 192.64 | +35.41 (value) | 143.88 | 175.98 | +32.10 (value) | 182.22 | 221.38 | +39.16 (value) |
| CPU s of the run | s | | 77 | 88 |  | 112 | 112 |  | 92 | 82 |  |

### crossing

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| l1_missed | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 48 | 48 | 48 | +0 | 48 | 48 | +0 | 48 | 48 | +0 |
| e_setup_ps | ps | at least 15 | 55.73 | 51.22 | -4.52 | 49.05 | 43.01 | -6.04 | 60.29 | 57.08 | -3.21 |
| o_setup_ps | ps | at least 15 | 55.69 | 50.55 | -5.14 | 47.86 | 40.65 | -7.20 | 60.26 | 56.97 | -3.29 |
| e_hold_ps | ps | at least 15 | 19.98 | 25.50 | +5.52 | 25.69 | 33.45 | +7.76 | 15.66 | 19.46 | +3.79 |
| o_hold_ps | ps | at least 15 | 20.00 | 25.55 | +5.55 | 25.67 | 33.37 | +7.70 | 15.69 | 19.49 | +3.81 |
| l1e_setup_ps | ps | at least 15 | 27.25 | 24.98 | -2.27 | 22.34 | 16.57 | -5.77 | 30.31 | 28.73 | -1.58 |
| l1o_setup_ps | ps | at least 15 | 30.55 | 29.29 | -1.26 | 26.11 | 18.92 | -7.18 | 32.83 | 31.93 | -0.903 |
| entry_setup_ps | ps | at least 15 | 27.25 | 24.98 | -2.27 | 22.34 | 16.57 | -5.77 | 30.31 | 28.73 | -1.58 |
| entry_hold_ps | ps | at least 15 | 19.98 | 25.50 | +5.52 | 25.67 | 33.37 | +7.70 | 15.66 | 19.46 | +3.79 |
| a_slot_setup_ps | ps | at least 15 | 27.41 | 25.18 | -2.23 | 22.49 | 17.20 | -5.29 | 30.44 | 28.91 | -1.53 |
| b_slot_setup_ps | ps | at least 15 | 27.25 | 24.98 | -2.27 | 22.34 | 16.57 | -5.77 | 30.31 | 28.73 | -1.58 |
| ckd_delay_ps | ps | reported | 24.09 | 25.65 | +1.56 (value) | 32.96 | 35.25 | +2.29 (value) | 18.13 | 19.17 | +1.04 (value) |
| CPU s of the run | s | | 66 | 62 |  | 58 | 58 |  | 71 | 73 |  |

### ffe_delay

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| bits_compared | bits | at least 357 | 357 | 357 | +0 | 357 | 357 | +0 | 357 | 357 | +0 |
| entry_setup_margin_ps | ps | at least 15 | 50 | 50 | +0 | 53 | 52 | -1.00 | 47 | 47 | +0 |
| entry_hold_margin_ps | ps | at least 15 | 25 | 24 | -1.00 | 19 | 18 | -1.00 | 29 | 28 | -1.00 |
| tap_skew_ps | ps | reported | 0.109 | 0.108 | -0.001 (value) | 0.127 | 0.1593 | +0.0323 (value) | 0.115 | 0.112 | -0.003 (value) |
| tap_offset_max_ps | ps | reported | 0.009937 | 0.01086 | +0.000921 (value) | 0.01394 | 0.02378 | +0.00984 (value) | 0.01013 | 0.0108 | +0.000675 (value) |
| tap_jitter_ps | ps | reported | 0.548 | 0.585 | +0.037 (value) | 1.46 | 1.68 | +0.225 (value) | 0.309 | 0.359 | +0.05 (value) |
| clock_to_tap_ps | ps | reported | 38.64 | 42.38 | +3.74 (value) | 51.55 | 56.65 | +5.10 (value) | 29.90 | 32.65 | +2.75 (value) |
| CPU s of the run | s | | 148 | 157 |  | 148 | 144 |  | 145 | 131 |  |

### mux_settle

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a_margin_ps | ps | at least 15 | 41.37 | 37.48 | -3.89 | 32.43 | 26.45 | -5.98 | 46.80 | 44.38 | -2.42 |
| b_margin_ps | ps | at least 15 | 45.88 | 42.33 | -3.55 | 39.05 | 33.98 | -5.06 | 50.32 | 47.74 | -2.57 |
| a_settle_ps | ps | reported | 23.63 | 27.52 | +3.89 (value) | 32.57 | 38.55 | +5.98 (value) | 18.20 | 20.62 | +2.42 (value) |
| b_settle_ps | ps | reported | 19.12 | 22.67 | +3.55 (value) | 25.95 | 31.02 | +5.06 (value) | 14.68 | 17.26 | +2.57 (value) |
| CPU s of the run | s | | 8 | 8 |  | 8 | 9 |  | 11 | 10 |  |

### driver

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| return_loss_db | dB | at least 10 | 13.37 | 12.92 | -0.445 | 12.34 | 11.93 | -0.403 | 14.08 | 13.63 | -0.444 |
| deemphasis_db | dB | at least 8 | 22.86 | 22.80 | -0.0587 | 21.67 | 21.50 | -0.162 | 23.18 | 23.15 | -0.0219 |
| swing_mvppd | mVppd | reported | 375.90 | 376.33 | +0.432 (value) | 382.31 | 382.96 | +0.647 (value) | 365.16 | 365.36 | +0.207 (value) |
| vtail_min_v | V | reported | 0.2748 | 0.2762 | +0.00144 (value) | 0.2223 | 0.2237 | +0.0014 (value) | 0.3252 | 0.3261 | +0.00089 (value) |
| vtail_prbs_min_v | V | at least 0.2 | 0.306 | 0.3076 | +0.00166 | 0.2596 | 0.2612 | +0.00155 | 0.3522 | 0.3534 | +0.0012 |
| vtail_static_v | V | reported | 0.297 | 0.2979 | +0.00084 (value) | 0.2458 | 0.2477 | +0.00187 (value) | 0.352 | 0.3519 | -7.8e-05 (value) |
| code_step_min_swing_pct | % | at least 90 | 96.86 | 97.13 | +0.268 | 98.63 | 98.83 | +0.199 | 95.10 | 95.47 | +0.37 |
| code_step_settle_ns | ns | reported | 0.1231 | 0.1278 | +0.00472 (value) | 0 | 0.06203 | +0.062 (value) | 0.1548 | 0.1583 | +0.00348 (value) |
| cm_ripple_mvpp | mVpp | at most 20 | **24.07 (misses by 4.07)** | **22.99 (misses by 2.99)** | +1.08 | 13.60 | 12.92 | +0.676 | **31.37 (misses by 11.37)** | **30.17 (misses by 10.17)** | +1.20 |
| driver_ma | mA | reported | 8.33 | 8.36 | +0.0349 (value) | 8.09 | 8.12 | +0.0312 (value) | 8.55 | 8.59 | +0.0371 (value) |
| vb_ripple_mv | mV | reported | 0.5307 | 0.4801 | -0.0506 (value) | 0.469 | 0.4256 | -0.0434 (value) | 0.701 | 0.6304 | -0.0706 (value) |
| tail_gate_ripple_mv | mV | reported | 1.38 | 1.27 | -0.106 (value) | 1.04 | 0.9627 | -0.0823 (value) | 1.89 | 1.63 | -0.254 (value) |
| CPU s of the run | s | | 60 | 60 |  | 62 | 64 |  | 69 | 71 |  |

### detector

Runs made on revision 47fdb62.

| Figure | Unit | Limit or aim | tt wscale 1 | tt wscale 2 | change in margin | ss wscale 1 | ss wscale 2 | change in margin | ff wscale 1 | ff wscale 2 | change in margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | +0 | 0 | 0 | +0 | 0 | 0 | +0 |
| detector_cases | decisions | at least 4 | 4 | 4 | +0 | 4 | 4 | +0 | 4 | 4 | +0 |
| CPU s of the run | s | | 8 | 7 |  | 7 | 7 |  | 8 | 9 |  |

### word_source_check

Runs made on revision 47fdb62.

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
| CPU s of the run | s | | 6 | 7 |  | 7 | 7 |  | 6 | 7 |  |

### lane

Both columns come from one run, the CI run of c217618, with the lane's whole transistor deck at ss.

| Figure | Unit | Limit or aim | ss wscale 1 | ss wscale 2 | change in margin |
|---|---|---|---|---|---|
| errors | bits | at most 0 | 0 | 0 | +0 |
| bits | bits | at least 127 | 128 | 128 | +0 |
| eye_height_mv | mV | at least 35 | 86.72 | 85.08 | -1.64 |
| eye_width_ui | UI | at least 0.35 | 0.882 | 0.8991 | +0.0171 |
| model_error_pct | % | at most 20 | 1.67 | not in the run | none |
| rank0_setup_ps | ps | at least 15 | 212.06 | 195.25 | -16.81 |
| rank0_hold_ps | ps | at least 15 | 426.13 | 441.38 | +15.25 |

### duty

The duty testbench was not run with doubled wires (WIRES_DUTY was not set). Its 16 seeds at three corners cost about 55 CPU minutes. Run `make wires WIRES_DUTY=1` to add it.

## Misses and failures

- Miss: driver at tt, wscale 1: cm_ripple_mvpp = 24.07 mVpp against at most 20, 4.07 mVpp over
- Miss: driver at tt, wscale 2: cm_ripple_mvpp = 22.99 mVpp against at most 20, 2.99 mVpp over
- Miss: driver at ff, wscale 1: cm_ripple_mvpp = 31.37 mVpp against at most 20, 11.37 mVpp over
- Miss: driver at ff, wscale 2: cm_ripple_mvpp = 30.17 mVpp against at most 20, 10.17 mVpp over

## CPU time

The 60 block runs took 6960 CPU s in all (ngspice and signoff, children included).
