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

### detector

Runs made on revision 16d0bbd.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| sign_errors | decisions | at most 0 | 0 | 0 | 0 | 0 |
| detector_cases | decisions | at least 4 | 4 | 4 | 4 | 4 |
| CPU s of the run | s | | 6 | 6 | 6 | 7 |

### channel

Runs made on revision 16d0bbd.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| loss_db | dB | 13.5 to 14.5 | 14.00 | 14.00 | 14.00 | 14.00 |
| CPU s of the run | s | | 2 | 2 | 2 | 2 |

### word_source_check

Runs made on revision 16d0bbd.

| Figure | Unit | Limit or aim | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|---|---|
| bit_errors | bits | at most 0 | **FAILED** | **FAILED** | **FAILED** | **FAILED** |
| word_errors | words | at most 0 | **FAILED** | **FAILED** | **FAILED** | **FAILED** |
| undecided_samples | samples | at most 0 | **FAILED** | **FAILED** | **FAILED** | **FAILED** |
| bits | bits | at least 256 | **FAILED** | **FAILED** | **FAILED** | **FAILED** |
| launch_delay_ps | ps | reported | **FAILED** | **FAILED** | **FAILED** | **FAILED** |
| CPU s of the run | s | | 1 | 1 | 1 | 2 |

Not yet run at the crossed corners, so no figure is given: clkgen, dcc_range, serializer, crossing, ffe_delay, driver, duty.

## Misses and failures

- Failure: word_source_check at ss, -40 °C: signoff sim exited with 1: word_source_check ss_cold: the command of bench word_source_check exited with 1: corner ss_cold has no launch delay; see build/corners/word_source_check/ss_cold/spec/word_source_check/ss_cold/command.log (`signoff sim corners/bastap_crossed.toml word_source_check --corner ss_cold`)
- Failure: word_source_check at ff, 125 °C, 0.665 V: signoff sim exited with 1: word_source_check ff_hot_low: the command of bench word_source_check exited with 1: corner ff_hot_low has no launch delay; see build/corners/word_source_check/ff_hot_low/spec/word_source_check/ff_hot_low/command.log (`signoff sim corners/bastap_crossed.toml word_source_check --corner ff_hot_low`)
- Failure: word_source_check at ss, R and C -10 %: signoff sim exited with 1: word_source_check ss_rc_low: the command of bench word_source_check exited with 1: corner ss_rc_low has no launch delay; see build/corners/word_source_check/ss_rc_low/spec/word_source_check/ss_rc_low/command.log (`signoff sim corners/bastap_crossed.toml word_source_check --corner ss_rc_low`)
- Failure: word_source_check at ff, R and C +10 %: signoff sim exited with 1: word_source_check ff_rc_high: the command of bench word_source_check exited with 1: corner ff_rc_high has no launch delay; see build/corners/word_source_check/ff_rc_high/spec/word_source_check/ff_rc_high/command.log (`signoff sim corners/bastap_crossed.toml word_source_check --corner ff_rc_high`)
- Not yet run: clkgen, dcc_range, serializer, crossing, ffe_delay, driver, duty

## CPU time

The 12 runs took 41 CPU s in all (ngspice and signoff, children included), as listed under each testbench above.
