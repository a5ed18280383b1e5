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
| detector | sign_errors | at most 0 decisions | the detector_sign row |
| detector | detector_cases | at least 4 decisions | cases decided by the bench |
| channel | loss_db | 13.5 to 14.5 dB | the specification's channel loss |
| word_source_check | bit_errors | at most 0 bits | PRBS7 against the reference |
| word_source_check | word_errors | at most 0 words | PRBS7 against the reference |
| word_source_check | undecided_samples | at most 0 samples | every sample at a logic level |
| word_source_check | bits | at least 256 bits | bits compared by the bench |
| duty | mismatch_trimmed_ps | at most 3 ps | the specification's duty mismatch |
| duty | rail_locks | at most 0 seeds | no lock at a rail of the trim |

## Results

### clkgen

Runs made on revision 418ae0d.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| wck_freq_mhz | MHz | 780.25 to 782.25 | 781.25 | 781.25 | 781.25 | 781.25 |
| ui_mismatch_ps_code0 | ps | at most 0 | -10.34 | -4.46 | -6.86 | -7.94 |
| ui_mismatch_ps_code127 | ps | at least 0 | 15.71 | 7.16 | 11.83 | 9.58 |
| ui_mismatch_ps_code64 | ps | reported | 2.83 | 1.42 | 2.63 | 0.886 |
| ck_duty_pct | % | reported | 51.75 | 50.84 | 51.65 | 50.51 |
| ck_skew_ps | ps | reported | -0.96 | -0.243 | -0.8915 | -0.105 |
| wck_delay_ps | ps | reported | 169.27 | 135.25 | 197.66 | 104.96 |
| clkgen_power_uw | µW | reported | 481.38 | 541.32 | 482.30 | 651.83 |
| CPU s of the run | s | | 52 | 55 | 55 | 52 |

### dcc_range

Runs made on revision 14b2f7b and 418ae0d.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | 12.61 | **5.79 (misses by 2.21)** | 8.76 | 8.67 |
| trim_range_down_ps | ps | at most -8 | -13.19 | **-5.85 (misses by 2.15)** | -9.11 | -8.87 |
| trim_step_min_ps | ps | at least 0 | 0.13 | 0.055 | 0.11 | 0.08 |
| trim_step_max_ps | ps | at most 0.4 | 0.266 | 0.13 | 0.204 | 0.17 |
| ui_mismatch_nominal_ps | ps | reported | -0.86 | -0.005 | 1.36 | -1.21 |
| trim_step_mean_ps | ps | reported | 0.2032 | 0.09171 | 0.1407 | 0.1381 |
| CPU s of the run | s | | 408 | 410 | 414 | 439 |

### serializer

Runs made on revision 14b2f7b and 418ae0d.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| bits_checked | bits | at least 128 | 128 | 128 | 128 | 128 |
| rank0_setup_ps | ps | at least 15 | 339.50 | 339.78 | 339.56 | 559.77 |
| rank0_hold_ps | ps | at least 15 | 300.48 | 300.22 | 300.45 | 80.18 |
| serializer_uw | µW | reported | 120.21 | 157.66 | 135.62 | 171.44 |
| CPU s of the run | s | | 159 | 167 | 157 | 132 |

### crossing

Runs made on revision 14b2f7b.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| l1_missed | bits | at most 0 | 0 | 0 | 0 | 0 |
| bits_compared | bits | at least 48 | 48 | 48 | 48 | 48 |
| e_setup_ps | ps | at least 15 | 51.10 | 52.14 | 44.34 | 58.97 |
| o_setup_ps | ps | at least 15 | 50.88 | 52.00 | 43.00 | 58.91 |
| e_hold_ps | ps | at least 15 | 24.27 | 22.33 | 30.35 | 16.96 |
| o_hold_ps | ps | at least 15 | 24.35 | 22.29 | 30.47 | 16.88 |
| l1e_setup_ps | ps | at least 15 | 24.12 | 27.51 | 20.90 | 30.18 |
| l1o_setup_ps | ps | at least 15 | 26.84 | 29.77 | 22.23 | 31.84 |
| entry_setup_ps | ps | at least 15 | 24.12 | 27.51 | 20.90 | 30.18 |
| entry_hold_ps | ps | at least 15 | 24.27 | 22.29 | 30.35 | 16.88 |
| a_slot_setup_ps | ps | at least 15 | 24.28 | 27.75 | 20.90 | 30.41 |
| b_slot_setup_ps | ps | at least 15 | 24.12 | 27.51 | 21.12 | 30.18 |
| ckd_delay_ps | ps | reported | 26.90 | 19.72 | 27.96 | 16.79 |
| CPU s of the run | s | | 110 | 114 | 135 | 155 |

### ffe_delay

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| bits_compared | bits | at least 357 | 357 | 357 | 357 | 357 |
| entry_setup_margin_ps | ps | at least 15 | 47 | 45 | 46 | 45 |
| entry_hold_margin_ps | ps | at least 15 | 28 | 31 | 27 | 32 |
| tap_skew_ps | ps | reported | 0.26 | 0.243 | 0.313 | 0.23 |
| tap_offset_max_ps | ps | reported | 0.0374 | 0.03334 | 0.03133 | 0.03087 |
| tap_jitter_ps | ps | reported | 0.805 | 0.598 | 1.70 | 0.331 |
| clock_to_tap_ps | ps | reported | 48.66 | 37.63 | 52.29 | 31.60 |
| CPU s of the run | s | | 346 | 326 | 335 | 348 |

### driver

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % | tt, IREF -10 % | tt, IREF +10 % | ss, IREF -10 % | ss, IREF +10 % | ff, IREF -10 % | ff, IREF +10 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| return_loss_db | dB | at least 10 | 12.37 | 13.80 | 13.98 | 12.29 | 13.39 | 13.29 | 12.31 | 12.28 | 14.10 | 13.99 |
| deemphasis_db | dB | at least 8 | 22.64 | 22.77 | 22.42 | 22.90 | 23.02 | 22.75 | 22.44 | 21.76 | 23.15 | 23.03 |
| swing_mvppd | mVppd | reported | 382.12 | 352.56 | 342.45 | 406.99 | 342.96 | 412.95 | 344.15 | 409.54 | 333.77 | 402.69 |
| vtail_min_v | V | reported | 0.1118 | 0.1916 | 0.1479 | 0.2154 | 0.1809 | 0.1609 | 0.1568 | 0.1422 | 0.229 | 0.2045 |
| vtail_static_v | V | reported | 0.2335 | 0.2987 | 0.2421 | 0.3499 | 0.3071 | 0.2839 | 0.2551 | 0.2274 | 0.3606 | 0.3423 |
| driver_ma | mA | reported | 7.92 | 8.14 | 7.91 | 8.46 | 7.48 | 8.97 | 7.19 | 8.58 | 7.68 | 9.23 |
| vb_ripple_mv | mV | reported | 0.1955 | 0.6507 | 0.4459 | 0.468 | 0.4836 | 0.5175 | 0.3379 | 0.3356 | 0.5865 | 0.6425 |
| tail_gate_ripple_mv | mV | reported | 2.18 | 2.47 | 2.53 | 2.12 | 2.38 | 2.52 | 2.03 | 2.03 | 2.42 | 2.66 |
| CPU s of the run | s | | 62 | 54 | 56 | 65 | 71 | 56 | 48 | 55 | 72 | 56 |

### detector

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | 0 | 0 |
| detector_cases | decisions | at least 4 | 4 | 4 | 4 | 4 |
| CPU s of the run | s | | 10 | 7 | 7 | 9 |

### channel

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| loss_db | dB | 13.5 to 14.5 | 14.00 | 14.00 | 14.00 | 14.00 |
| CPU s of the run | s | | 3 | 3 | 3 | 2 |

### word_source_check

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| word_errors | words | at most 0 | 0 | 0 | 0 | 0 |
| undecided_samples | samples | at most 0 | 0 | 0 | 0 | 0 |
| bits | bits | at least 256 | 256 | 256 | 256 | 256 |
| launch_delay_ps | ps | reported | 296.68 | 96.67 | 295.29 | 97.52 |
| CPU s of the run | s | | 10 | 8 | 10 | 10 |

### duty

Runs made on revision 14b2f7b-dirty.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| mismatch_trimmed_ps | ps | at most 3 | 0.6594 | 0.5476 | **FAILED** | 0.4089 |
| rail_locks | seeds | at most 0 | 0 | 0 | **FAILED** | 0 |
| mismatch_untrimmed_ps | ps | reported | 1.25 | 0.8196 | **FAILED** | 0.7151 |
| pulse_width_distortion_ps | ps | reported | 0.7343 | 0.5887 | **FAILED** | 0.3675 |
| CPU s of the run | s | | 358 | 155 | 128 | 174 |

## Misses and failures

- Miss: dcc_range at ff, 125 °C, 0.665 V: trim_range_up_ps = 5.79 ps against at least 8 (the ±8 ps trim range of the clock generator), 2.21 ps short (`signoff sim corners/bastap_crossed.toml dcc_range --corner ff_hot_low`)
- Miss: dcc_range at ff, 125 °C, 0.665 V: trim_range_down_ps = -5.85 ps against at most -8 (the ±8 ps trim range of the clock generator), 2.15 ps over (`signoff sim corners/bastap_crossed.toml dcc_range --corner ff_hot_low`)
- Failure: duty at ss, R and C -10 %: signoff sim exited with 1: row duty_mismatch_untrimmed, not measured: 1 of 1 runs gave no value: at ss_rc_low, the command of bench duty exited with 1: duty: FAILED: seed 1: the StrongARM decided down at +10.166 mV and up at +10.052 mV; see build/corners/duty/ss_rc_low/spec/duty/ss_rc_low/command.log (`DUTY_SEEDS=1,2 DUTY_WORKERS=2 signoff sim corners/bastap_crossed.toml duty --corner ss_rc_low`)

## CPU time

The 46 runs took 5865 CPU s in all (ngspice and signoff, children included), as listed under each testbench above.
