# Crossed corners

The locked corners pair the slow process with 125 °C and the fast process with -40 °C. The specification allows 0.7 V ±5 %, -40 to 125 °C and resistors and capacitors ±10 %, so each block's shortest testbench is also run once at the crossings below. Every figure comes from transistors (schematic netlists of the leaf cells), and every column is one `signoff sim` run of the testbench at the corner and settings named.

| Crossing | Corner | Settings | Command |
|---|---|---|---|
| ss, -40 °C | ss | temp = -40 | `signoff sim signoff/bastap.toml BENCH --corner ss --at temp=-40` |
| ff, 125 °C, 0.665 V | ff | vdd = 0.665, temp = 125 | `signoff sim signoff/bastap.toml BENCH --corner ff --at vdd=0.665 --at temp=125` |
| ss, R and C -10 % | ss | rscale = 0.9, cscale = 0.9 | `signoff sim signoff/bastap.toml BENCH --corner ss --at rscale=0.9 --at cscale=0.9` |
| ff, R and C +10 % | ff | rscale = 1.1, cscale = 1.1 | `signoff sim signoff/bastap.toml BENCH --corner ff --at rscale=1.1 --at cscale=1.1` |
| tt, IREF -10 % | tt | irefscale = 0.9 | `signoff sim signoff/bastap.toml driver --corner tt --at irefscale=0.9` |
| tt, IREF +10 % | tt | irefscale = 1.1 | `signoff sim signoff/bastap.toml driver --corner tt --at irefscale=1.1` |
| ss, IREF -10 % | ss | irefscale = 0.9 | `signoff sim signoff/bastap.toml driver --corner ss --at irefscale=0.9` |
| ss, IREF +10 % | ss | irefscale = 1.1 | `signoff sim signoff/bastap.toml driver --corner ss --at irefscale=1.1` |
| ff, IREF -10 % | ff | irefscale = 0.9 | `signoff sim signoff/bastap.toml driver --corner ff --at irefscale=0.9` |
| ff, IREF +10 % | ff | irefscale = 1.1 | `signoff sim signoff/bastap.toml driver --corner ff --at irefscale=1.1` |

The ss corner already runs at 0.665 V. The IREF cases scale the driver's bias current and run only on the driver testbench. The duty testbench runs seeds 1 and 2 at each crossing (DUTY_SEEDS=1,2, two workers), not the 16 seeds of the duty row, so its figure is the worst of two seeds.

Run `make corners` to repeat every run and rewrite this page. The runs are kept in build/corners, one folder a testbench and crossing, and each testbench below names the revision that its runs were made on.

## Judged figures

A figure in bold misses its limit or aim, and the amount is given. A testbench whose deck never uses rscale or cscale is refused by signoff at the crossings of passives against transistors, and is shown as refused. A failed run, an unreadable figure or a figure that was not printed is shown as FAILED.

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

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| wck_freq_mhz | MHz | 780.25 to 782.25 | 781.25 | 781.25 | refused | refused |
| ui_mismatch_ps_code0 | ps | at most 0 | -20.77 | -10.24 | refused | refused |
| ui_mismatch_ps_code127 | ps | at least 0 | 20.82 | 6.81 | refused | refused |
| ui_mismatch_ps_code64 | ps | reported | -0.5909 | -1.77 | refused | refused |
| ck_duty_pct | % | reported | 49.64 | 48.84 | refused | refused |
| ck_skew_ps | ps | reported | 0.414 | 1.26 | refused | refused |
| wck_delay_ps | ps | reported | 161.94 | 129.14 | refused | refused |
| clkgen_power_uw | µW | reported | 450.94 | 514.55 | refused | refused |
| CPU s of the run | s | | 65 | 67 | 2 | 2 |

At ss, R and C -10 % signoff refused the run, because the deck of bench clkgen never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench clkgen never uses {cscale}.

### dcc_range

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| trim_range_up_ps | ps | at least 8 | 20.46 | 8.47 | refused | refused |
| trim_range_down_ps | ps | at most -8 | -20.81 | -8.32 | refused | refused |
| trim_step_min_ps | ps | at least 0 | **-0.555 (misses by 0.555)** | **-0.24 (misses by 0.24)** | refused | refused |
| trim_step_max_ps | ps | at most 0.4 | **0.4875 (misses by 0.0875)** | 0.2 | refused | refused |
| ui_mismatch_nominal_ps | ps | reported | -4.62 | -3 | refused | refused |
| trim_step_mean_ps | ps | reported | 0.3249 | 0.1322 | refused | refused |
| CPU s of the run | s | | 510 | 527 | 2 | 2 |

At ss, R and C -10 % signoff refused the run, because the deck of bench dcc_range never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench dcc_range never uses {cscale}.

### serializer

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | refused | refused |
| bits_checked | bits | at least 128 | 128 | 128 | refused | refused |
| rank0_setup_ps | ps | at least 15 | 339.50 | 339.78 | refused | refused |
| rank0_hold_ps | ps | at least 15 | 300.48 | 300.22 | refused | refused |
| serializer_uw | µW | reported | 120.21 | 157.66 | refused | refused |
| CPU s of the run | s | | 187 | 207 | 2 | 2 |

At ss, R and C -10 % signoff refused the run, because the deck of bench serializer never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench serializer never uses {cscale}.

### crossing

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | refused | refused |
| l1_missed | bits | at most 0 | 0 | 0 | refused | refused |
| bits_compared | bits | at least 48 | 48 | 48 | refused | refused |
| e_setup_ps | ps | at least 15 | 52.18 | 52.83 | refused | refused |
| o_setup_ps | ps | at least 15 | 52.04 | 52.69 | refused | refused |
| e_hold_ps | ps | at least 15 | 22.23 | 21.11 | refused | refused |
| o_hold_ps | ps | at least 15 | 22.31 | 21.06 | refused | refused |
| l1e_setup_ps | ps | at least 15 | 26.60 | 29.42 | refused | refused |
| l1o_setup_ps | ps | at least 15 | 28.66 | 31 | refused | refused |
| entry_setup_ps | ps | at least 15 | 26.60 | 29.42 | refused | refused |
| entry_hold_ps | ps | at least 15 | 22.23 | 21.06 | refused | refused |
| a_slot_setup_ps | ps | at least 15 | 26.79 | 29.62 | refused | refused |
| b_slot_setup_ps | ps | at least 15 | 26.60 | 29.42 | refused | refused |
| ckd_delay_ps | ps | reported | 27.15 | 19.37 | refused | refused |
| CPU s of the run | s | | 149 | 146 | 2 | 2 |

At ss, R and C -10 % signoff refused the run, because the deck of bench crossing never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench crossing never uses {cscale}.

### ffe_delay

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| order_errors | bits | at most 0 | 0 | 0 | refused | refused |
| bits_compared | bits | at least 357 | 357 | 357 | refused | refused |
| entry_setup_margin_ps | ps | at least 15 | 48 | 45 | refused | refused |
| entry_hold_margin_ps | ps | at least 15 | 28 | 31 | refused | refused |
| tap_skew_ps | ps | reported | 0.218 | 0.237 | refused | refused |
| tap_offset_max_ps | ps | reported | 0.02618 | 0.02044 | refused | refused |
| tap_jitter_ps | ps | reported | 1.27 | 0.827 | refused | refused |
| clock_to_tap_ps | ps | reported | 51.44 | 39.73 | refused | refused |
| CPU s of the run | s | | 291 | 296 | 1 | 1 |

At ss, R and C -10 % signoff refused the run, because the deck of bench ffe_delay never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench ffe_delay never uses {cscale}.

### driver

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % | tt, IREF -10 % | tt, IREF +10 % | ss, IREF -10 % | ss, IREF +10 % | ff, IREF -10 % | ff, IREF +10 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| return_loss_db | dB | at least 10 | 12.37 | 13.80 | refused | refused | 13.39 | 13.29 | 12.31 | 12.28 | 14.10 | 13.99 |
| deemphasis_db | dB | at least 8 | 22.64 | 22.77 | refused | refused | 23.02 | 22.75 | 22.44 | 21.76 | 23.15 | 23.03 |
| swing_mvppd | mVppd | reported | 382.12 | 352.56 | refused | refused | 342.96 | 412.95 | 344.15 | 409.54 | 333.77 | 402.69 |
| vtail_min_v | V | reported | 0.1118 | 0.1916 | refused | refused | 0.1809 | 0.1609 | 0.1568 | 0.1422 | 0.229 | 0.2045 |
| vtail_static_v | V | reported | 0.2335 | 0.2987 | refused | refused | 0.3071 | 0.2839 | 0.2551 | 0.2274 | 0.3606 | 0.3423 |
| driver_ma | mA | reported | 7.92 | 8.14 | refused | refused | 7.48 | 8.97 | 7.19 | 8.58 | 7.68 | 9.23 |
| vb_ripple_mv | mV | reported | 0.1955 | 0.6507 | refused | refused | 0.4836 | 0.5175 | 0.3379 | 0.3356 | 0.5865 | 0.6425 |
| tail_gate_ripple_mv | mV | reported | 2.18 | 2.47 | refused | refused | 2.38 | 2.52 | 2.03 | 2.03 | 2.42 | 2.66 |
| CPU s of the run | s | | 58 | 59 | 2 | 2 | 63 | 63 | 56 | 63 | 66 | 60 |

At ss, R and C -10 % signoff refused the run, because the deck of bench driver never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench driver never uses {cscale}.

### detector

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | refused | refused |
| detector_cases | decisions | at least 4 | 4 | 4 | refused | refused |
| CPU s of the run | s | | 11 | 11 | 1 | 2 |

At ss, R and C -10 % signoff refused the run, because the deck of bench detector never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench detector never uses {cscale}.

### channel

Runs made on revision 295e160.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| loss_db | dB | 13.5 to 14.5 | 14.00 | 14.00 | refused | refused |
| CPU s of the run | s | | 3 | 3 | 2 | 2 |

At ss, R and C -10 % signoff refused the run, because the deck of bench channel never uses {cscale}.
At ff, R and C +10 % signoff refused the run, because the deck of bench channel never uses {cscale}.

### word_source_check

Runs made on revision 295e160.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | 0 | 0 | 0 | 0 |
| word_errors | words | at most 0 | 0 | 0 | 0 | 0 |
| undecided_samples | samples | at most 0 | 0 | 0 | 0 | 0 |
| bits | bits | at least 256 | 256 | 256 | 256 | 256 |
| launch_delay_ps | ps | reported | 296.68 | 96.67 | 295.29 | 97.52 |
| CPU s of the run | s | | 10 | 9 | 9 | 9 |

### duty

Runs made on revision 75628fe.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| mismatch_trimmed_ps | ps | at most 3 | 0.9948 | 0.2645 | 1.33 | 0.3255 |
| rail_locks | seeds | at most 0 | 0 | 0 | 0 | 0 |
| mismatch_untrimmed_ps | ps | reported | 2.64 | 1.52 | 2.86 | 1.15 |
| pulse_width_distortion_ps | ps | reported | 0.717 | 0.6385 | 1.14 | 0.4182 |
| CPU s of the run | s | | 437 | 158 | 190 | 154 |

## Misses and failures

- Miss: dcc_range at ss, -40 °C: trim_step_min_ps = -0.555 ps against at least 0 (a monotonic trim), 0.555 ps short (`signoff sim signoff/bastap.toml dcc_range --corner ss --at temp=-40`)
- Miss: dcc_range at ff, 125 °C, 0.665 V: trim_step_min_ps = -0.24 ps against at least 0 (a monotonic trim), 0.24 ps short (`signoff sim signoff/bastap.toml dcc_range --corner ff --at vdd=0.665 --at temp=125`)
- Miss: dcc_range at ss, -40 °C: trim_step_max_ps = 0.4875 ps against at most 0.4 (the 0.4 ps trim step of the duty budget), 0.0875 ps over (`signoff sim signoff/bastap.toml dcc_range --corner ss --at temp=-40`)
- Not run, refused by signoff because the deck never names rscale or cscale: clkgen at ss, R and C -10 %, clkgen at ff, R and C +10 %, dcc_range at ss, R and C -10 %, dcc_range at ff, R and C +10 %, serializer at ss, R and C -10 %, serializer at ff, R and C +10 %, crossing at ss, R and C -10 %, crossing at ff, R and C +10 %, ffe_delay at ss, R and C -10 %, ffe_delay at ff, R and C +10 %, driver at ss, R and C -10 %, driver at ff, R and C +10 %, detector at ss, R and C -10 %, detector at ff, R and C +10 %, channel at ss, R and C -10 %, channel at ff, R and C +10 %

## CPU time

The 46 runs took 3962 CPU s in all (ngspice and signoff, children included), as listed under each testbench above.
