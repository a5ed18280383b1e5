# Logic

The logic of the slice runs on WCK (781.25 MHz) with a synchronous active-low reset. It sends the 32-bit word to the serializer, holds the tap codes and the duty trim, brings the slice up and closes the duty-cycle loop around the detector. It is synthesisable SystemVerilog in rtl/, one module a file:

| Module | File | Contents |
|---|---|---|
| bastap_logic | rtl/bastap_logic.sv | Top: word selection, trim and tap outputs, STATUS |
| bastap_registers | rtl/bastap_registers.sv | CTRL, TAPS, DCC and WORD, and the read multiplexer |
| bastap_sequencer | rtl/bastap_sequencer.sv | Bring-up steps, their fixed counts and the time-outs of DCC and TAPS |
| duty_loop | rtl/duty_loop.sv | The two locks and their result |
| prbs7_word | rtl/prbs7_word.sv | PRBS7 (x^7 + x^6 + 1), 32 bits a cycle |
| prbs31_word | rtl/prbs31_word.sv | PRBS31 (x^31 + x^28 + 1), 32 bits a cycle |

Word bit 0 is sent first. Both generators run from reset and never stop, so changing the pattern does not restart a sequence. The seeds are all ones, and the first word after reset starts with the seed (seven ones for PRBS7).

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | WCK |
| rst_n | in | Synchronous reset, active low |
| reg_write, reg_addr[2:0], reg_wdata[31:0] | in | Register write, taken on the rising edge with reg_write high |
| reg_rdata[31:0] | out | The register at reg_addr, combinational |
| dcc_up | in | Detector decision (DCC_UP). It is resynchronised by two flip-flops, because the StrongARM can resolve late near lock. |
| word[31:0] | out | Word to the serializer (D[31:0]) |
| trim[6:0] | out | Duty trim code (TRIM6 to TRIM0), nominal 64 |
| swap | out | Replica polarity (SWAP) |
| precode[2:0], maincode[4:0], postcode[3:0] | out | Tap codes, in units of 0.25 mA |

The parameters of bastap_logic set the step counts and time-outs below. Their defaults are the product values, and the testbench runs them unchanged.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start, [3:2] pattern (0 fixed word, 1 PRBS7, 2 PRBS31, 3 clock) | PRBS7, enable 0 | start reads 0 |
| 1 | TAPS | [2:0] pre, [7:3] main, [11:8] post | pre 2, main 20, post 8 | read and write |
| 2 | DCC | [6:0] code, [7] manual, [8] swap, [9] locked, [10] fail | code 64 | [9] and [10] read only |
| 3 | STATUS | See below | 0x4000_0000 (trim 64) | read only |
| 4 | WORD | [31:0] fixed word | 0 | read and write |

Addresses 5 to 7 read 0 and ignore writes.

| STATUS bits | Name | Meaning |
|---|---|---|
| [2:0] | state | Step of bring-up: 0 RESET, 1 SETTLE, 2 DCC, 3 TAPS, 4 MISSION |
| [3] | timeout | A time-out fired in this bring-up (DCC or TAPS). Cleared by the next start. |
| [4] | tap_error | The last TAPS write was refused |
| [5] | dcc_fail | The duty loop failed: a lock railed, or the DCC time-out fired (same as DCC.fail) |
| [6] | dcc_locked | Both locks ended on their second reversal (same as DCC.locked) |
| [13:7] | lock code, SWAP clear | Code at the end of the first lock |
| [20:14] | lock code, SWAP set | Code at the end of the second lock, 0 while that lock has not ended |
| [23:21] | timeout_state | Step whose time-out fired first in this bring-up (2 DCC or 3 TAPS), 0 without a time-out |
| [30:24] | trim | Trim code on the trim output, from the loop or from DCC.code in manual |
| [31] | swap | SWAP on the swap output |

A TAPS write of more than 32 units (pre + main + post) is refused. The old codes stay in the register and on the outputs, and STATUS.tap_error is set. The next accepted TAPS write clears it.

Tap writes reach precode, maincode and postcode only from the TAPS step on. Before that the outputs keep their codes (the reset codes after a reset), so the bias line settles once, on its final load, in the TAPS step. In TAPS the register reaches the outputs on the cycle after the awaited write (see Bring-up), and in MISSION every accepted write reaches them one cycle later.

With DCC.manual set, the trim and SWAP outputs come from DCC.code and DCC.swap, and the DCC step ends at once without running the loop. Otherwise they come from the loop. DCC.code also reads back what was written, not the applied code. The applied code and SWAP are read in STATUS[30:24] and STATUS[31], which follow the outputs in the same cycle.

## Word

The word follows CTRL.pattern, except during the DCC step, when the clock pattern (1010..., 0x55555555 with bit 0 high) is sent.

| Pattern | Word |
|---|---|
| 0 | WORD register |
| 1 | PRBS7 |
| 2 | PRBS31 |
| 3 | Clock pattern |

## Bring-up

Bring-up starts on a CTRL write that sets both enable and start, and restarts if it is already running. Clearing enable stops it and returns the sequencer to RESET. The sequencer then waits there, and a calibration in progress is stopped with SWAP cleared. The steps follow in order:

| Step | What it does | Ends on | Time-out (cycles) | Setting after a time-out |
|---|---|---|---|---|
| RESET | Clears the flags and lock codes, puts the trim at the nominal code 64 with SWAP clear | Fixed count, RESET_CYCLES = 4 | None | |
| SETTLE | Waits for the driver bias and the dividers | Fixed count, SETTLE_CYCLES = 64 (82 ns) | None | |
| DCC | Sends the clock pattern and runs the duty loop | The loop's end after both locks, or DCC.manual | DCC_TIMEOUT = 4096 (5.24 µs) | Trim 64 (mid code), SWAP clear, DCC.fail set |
| TAPS | Waits for the host's tap write, applies it, then lets the bias settle | The awaited write, then a fixed count of TAPS_SETTLE_CYCLES = 64 | TAPS_TIMEOUT = 4096 (5.24 µs) | Reset taps (pre 2, main 20, post 8) in the register and on the outputs |
| MISSION | Sends CTRL.pattern with the applied codes | Stopped by the host | None | |

A fixed count cannot fail, so RESET and SETTLE have no time-out. DCC and TAPS wait on events outside the sequencer's own counter, and each has a time-out that is counted from its first cycle. When it fires, STATUS.timeout is set, STATUS.timeout_state records the step (only the first time-out of a bring-up is recorded), the safe setting in the table is applied, and bring-up goes on to the next step. The slice therefore always reaches MISSION, and software reads the flags there.

The bias line (5 kΩ into 200 fF, with 24 fF on every tail gate) settles within 1 % in 43 ns at tt and 51 ns at ss after a step of the tap codes from zero (FFE driver page), so 64 cycles (82 ns) cover it.

### The host's tap write

The event that TAPS waits for is an accepted TAPS write (32 units or less) made since the CTRL write that started this bring-up. A write in RESET, SETTLE or DCC therefore counts, and TAPS then only applies it and waits 64 cycles (65 cycles in all). A write made before the start does not count, and neither does a refused write. The model writes its chosen taps while the sequencer waits in TAPS, because its search needs PRBS7 from the trimmed slice, and the word follows CTRL.pattern in TAPS. A host that already knows its taps can write them right after the start.

If no such write arrives within TAPS_TIMEOUT cycles, the tap fields of the TAPS register return to their reset values on the cycle that the time-out fires, and MISSION applies them. A tap write from before the start is then overwritten, so the register always reads the codes that the driver gets. Writes in MISSION are applied as usual.

The model writes its taps 16 cycles into TAPS (it waits one word, records RECORD_WORDS + 1 = 13 words, and the search takes no simulated time), which leaves 4080 cycles to the time-out.

### DCC time-out

The duty loop is bounded by its own rules, so a detector that never reverses ends at the rails, not at the time-out. DCC_TIMEOUT lies above every double lock that a working detector can produce and below what a held detector can force.

Each decision of the loop takes 19 cycles (16 to settle and 3 votes), so a lock of n decisions takes 19n cycles, and the DCC step lasts 19n + 2 cycles for n decisions over both locks, with one cycle to start the loop and one for the sequencer to see its end. A lock ends at its second reversal or at the eighth step that a rail refuses.

| Lock or double lock | Decisions | Cycles |
|---|---|---|
| Lock that rails at code 127 (63 steps, 8 refused) | 71 | 1349 |
| Lock that rails at code 0 (64 steps, 8 refused) | 72 | 1368 |
| Lock with one early reversal from decision noise, then a run to a rail | 74 at most | 1406 |
| Longest single lock: to a rail, 7 refused steps, one reversal and then never again, across to the other rail | 64 + 7 + 1 + 126 + 8 = 206 | 3914 |
| Both locks rail at code 0 (unreachable_ss_+15ps) | 144 | 2738 |
| Both locks rail, each after an early noise reversal | 148 | 2814 |
| Stuck detector, opposite rails (opposite_rails_stuck_high) | 71 + 72 = 143 | 2719 |
| Detector that reverses once at code 0 and never again (timeout_dcc_once_reversing) | 199 + 72 = 271 | 5151 |
| Longest possible, both locks held as in the longest single lock | 2 × 206 = 412 | 7830 |

DCC_TIMEOUT = 4096 fires when the loop would need 216 decisions or more (19 × 215 + 2 = 4087 < 4096). That is 1358 cycles (a factor of 1.5) above the longest double lock of a working detector (2738 cycles, both locks at code 0), 1282 cycles above the same with a noise reversal in each lock, and below the 7830 cycles that a held detector can force. One lock alone takes at most 206 decisions, so the time-out needs a held lock and at least 10 more decisions in the other, or both locks held, for example by a detector that reverses once and never again. It walks the first lock down to code 0, reverses there and sends it across to code 127 (64 + 1 + 126 + 8 = 199 decisions, about 3780 cycles), and then, with SWAP set and DCC_UP still high, sends the second lock down. The time-out fires about 16 decisions into the second lock, and the loop applies code 64 with SWAP clear and sets DCC.fail. Without the time-out the loop would have ended after 5151 cycles with its locks at opposite rails. The former time-out of 16384 cycles lay above the 7830-cycle bound, so it could never fire.

## Duty loop

The loop nulls the duty of the replica selector, read by the detector. It always runs two locks from the nominal code 64: the first with SWAP clear, the second with SWAP set. While SWAP is set the replica passes 0 during CKD's high phase, so the loop inverts DCC_UP. With SWAP clear an asserted DCC_UP raises the code.

In each lock the loop repeats these steps:

1. Wait 16 cycles after each trim change (WAIT_CYCLES), so that duty_rc settles.
2. Take three decisions on three consecutive cycles and keep the majority.
3. Step the code by one in the decided direction.

A decision against the previous direction is a reversal. At the second reversal the lock ends, and the code is frozen where it stands without the step. If the code sits at a rail (0 or 127) and the decision asks to go further for eight steps in a row, the lock ends saturated at that rail code.

The two lock codes are combined as follows:

| SWAP-clear lock | SWAP-set lock | Applied code | Flags |
|---|---|---|---|
| Locked | Locked | Mean, rounded half up: (a + b + 1) / 2 | locked |
| Saturated | Locked | The rail code of the SWAP-clear lock | fail |
| Locked | Saturated | The rail code of the SWAP-set lock | fail |
| Saturated at one rail | Saturated at the same rail | That rail code | fail |
| Saturated at one rail | Saturated at the other rail | Nominal code 64 | fail |

The mean cancels the replica's rise and fall skew and the StrongARM offset, which SWAP does not invert, and keeps the true CKD duty error, which it does.

When one lock rails and the other does not, the loop keeps the rail code and sets fail, as design review finding 9 requires. A lock rails when the code it needs (the true correction plus the detector error of that lock) lies past the rail. If the true correction itself lies past the rail, the rail code is the best the trim can do. If only the detector error pushes that lock past the rail, the mean can be closer, and the rail code then costs at most the detector error. With 5.5 ps of error and 1.2 ps of offset at ff, the rail leaves 1.09 ps and the mean would leave 1.16 ps. When both locks rail at the same end, the true correction lies past that rail, and the rail code is the best the trim can do. When they rail at opposite ends, the detector error exceeds the trim range, the detector is stuck rather than the clock out of range, and nothing is known of the true correction. The loop then applies the nominal code 64 by a rule of its own, not as the mean of the two rail codes. In every saturated case the fail flag is raised and bring-up goes on to MISSION. A DCC time-out stops the loop wherever it stands and applies code 64 with SWAP clear and fail set.

After the second lock SWAP is cleared and the applied code stays until the next bring-up.

## Duty path model

model/duty_path.sv is a real-number model of the duty path for the model and for the testbench. It is not synthesisable and runs in Icarus and Verilator.

| Port | Direction | Description |
|---|---|---|
| clk | in | WCK |
| trim[6:0] | in | Trim code from the logic |
| swap | in | SWAP from the logic |
| dcc_up | out | Decision, updated on each rising edge of clk |
| mismatch_ps | out (real) | UI mismatch of the data (CKD high time minus low time, even UI minus odd UI) in ps at the present code |

| Parameter | Default | Meaning |
|---|---|---|
| STEP_PS | 0.13 | UI mismatch per trim code, used when TABLE is empty |
| ERROR_PS | 0 | UI mismatch at code 64 (the untrimmed error) |
| SKEW_PS | 0 | Replica rise and fall skew, as replica mismatch in ps |
| OFFSET_PS | 0 | StrongARM offset, as replica mismatch in ps |
| TAU_CYCLES | 1.6 | duty_rc settling time constant, in WCK cycles |
| NOISE_PS | 0 | rms noise of each decision, in ps |
| SEED | 1 | Seed of the noise |
| TABLE | empty | File of 128 lines, the trim's UI mismatch in ps at codes 0 to 127 |

The model computes mismatch_ps as ERROR_PS plus STEP_PS·(code − 64), or ERROR_PS plus the table entry. The replica reads mismatch_ps, negated while SWAP is set, plus SKEW_PS. This passes through a first-order lag of TAU_CYCLES, and OFFSET_PS and the noise are added to it. DCC_UP is asserted when the sum is negative, that is when the replica's high phase is short. Skew and offset therefore shift both locks the same way, and SWAP inverts only the true error. A positive ERROR_PS means CKD's high phase is long, so the loop must lower the code.

The task configure(step, error, skew, offset, noise) changes a linear path while the simulation runs, and the testbench uses it between cases. The model holds its decision while trim or swap is unknown (in reset), and reports an error if either becomes unknown later.

## Testbench

Run the testbench and the reset test with `bash benches/logic_bench.sh` (or `make logic_bench`), or through signoff as bench logic:

```
signoff sim signoff/bastap.toml logic --corner tt --out build/logic/sim
```

The script compiles both benches with Icarus into the run folder, runs them, and prints `unknown_outputs` (rtl/bench/logic_reset_tb.sv) and `failures` (rtl/bench/logic_tb.sv). It exits non-zero when either cannot be compiled or ends without its figure. The bench is judged at tt only, because it simulates the RTL around the real-number model and no transistor corner bears on it.

The reset test starts from all registers unknown, holds reset for three edges, and counts the output bits that are x or z at each of the eight read addresses, in reset and one cycle after release.

The testbench closes the loop of bastap_logic, with its product parameters, around model/duty_path.sv and prints each case with pass or FAIL as it runs. The trim step and the untrimmed UI mismatch at code 64 of each corner are those of the clock generator's block runs at CKD (dcc_range, schematic, no mismatch): 0.125 ps a code and −0.53 ps at tt, 0.282 ps and +1.36 ps at ss, 0.081 ps and −0.70 ps at ff. The model now reads the mismatch as the replica and the tap lines see it, which is −0.41, −0.65 and −0.31 ps at code 64 (model page, Duty path), and the range cases below span both sets. The range cases take the extremes of the duty bench's 16 mismatch seeds (transistors with threshold mismatch, duty page): untrimmed errors from −3.75 to +0.92 ps at tt, −7.85 to +2.29 ps at ss and −0.69 to +2.70 ps at ff, and detector errors (replica skew plus StrongARM offset, half the distance between a seed's two lock codes) of up to 2.44, 3.10 and 2.03 ps, rounded up to 2.5, 3.1 and 2.1 ps. Between them, the cases hold both signs of the untrimmed error at every corner.

Unless a case says otherwise, the bench plays a host that writes pre 1, main 22, post 9 to TAPS as soon as it reads the TAPS step in STATUS. The TAPS step then lasts 66 cycles: the write, one cycle to apply it, and 64 to settle.

| Case | Setting | Checks |
|---|---|---|
| reset_values | Reset | Every register's reset value (STATUS 0x4000_0000), trim 64, SWAP clear, taps 2, 20, 8 |
| prbs7_polynomial | Pattern 1 from reset | 1280 bits obey x^7 + x^6 + 1, repeat every 127 bits, hold 64 ones a period and start with the seed. The same bits break x^7 + x^5 + 1. |
| prbs31_polynomial | Pattern 2 | 3200 bits obey x^31 + x^28 + 1 and break x^7 + x^6 + 1, with 1400 to 1800 ones |
| clock_and_fixed_words | Patterns 3 and 0 | 0x55555555, then the WORD register |
| refused_tap_write | Writes of 53 and 33 units, before bring-up and in MISSION, and one of exactly 32. The host does not write during bring-up. | Refused writes leave register and outputs alone and set tap_error. The 32-unit write is taken, clears it and reaches the outputs. |
| bring_up_tt, _ss, _ff | Untrimmed error of the corner (−0.53, +1.36, −0.70 ps), skew 0.5 ps, offset 0.8 ps, the host writing pre 0, main 22, post 6 in TAPS | MISSION is reached through RESET (4 cycles), SETTLE (64) and TAPS (66) with locked set and no fail or time-out. The clock pattern is sent throughout DCC, the host's taps are applied, PRBS7 resumes, and the residual mismatch is at most 1.5 steps. |
| taps_written_after_start | The host writes its taps right after the start, in RESET | No time-out, TAPS lasts 65 cycles, the taps are applied |
| converge_CORNER_error_E_offset_O | 30 cases: errors of 0, ±0.4 and ±0.8 of the trim range left after 1.7 ps of detector error, offsets of ±1.2 ps, skew 0.5 ps | Locked, no fail, both locks run, each lock code within one code of its ideal code, applied code the rounded mean, residual at most 1.5 steps |
| seed_range_CORNER_error_E_detector_D | 12 cases: each untrimmed extreme of the seeds at the corner, with the largest detector error of either sign (skew 0.5 ps, the rest offset) | As the convergence cases |
| converge_tt_noise_0.15ps, converge_ss_noise_0.2ps | Decision noise of about one step rms | Locked, residual at most 1.5 steps plus twice the noise |
| converge_table_msb_back | tests/cases/trim_table_msb_back.txt: 0.2 ps steps with the MSB transition 0.33 ps backwards, error 0.45 ps, skew 0.4 ps, offset −0.9 ps | Locked, residual at most 1.5 steps plus half the backward step (0.465 ps) |
| finding9_ff_5.5ps_offset_±1.2, finding9_ff_-5.5ps_offset_-1.2 | 0.07 ps steps, 5.5 ps of error, 1.2 ps of offset, so one lock rails and the other locks | MISSION with fail set and locked clear, the rail code kept, residual equal to the rail's |
| unreachable_tt_-12ps, unreachable_ss_+15ps | Errors past the trim range | Both locks rail at the same end, fail set, rail code kept, MISSION reached without a time-out |
| opposite_rails_stuck_high, opposite_rails_stuck_low | DCC_UP held high or low, so the SWAP-clear lock rails at 127 and the SWAP-set lock at 0, or the reverse | Lock codes at opposite rails in that order, trim 64, fail set, locked clear, no time-out, the host's taps applied |
| opposite_rails_tt_offset_±12ps | A detector offset of ±12 ps, past the trim range on both sides, one case for each order | As the stuck cases |
| restart_after_fail | A second start, without reset, after the last opposite-rails case | Flags and lock codes renewed, locked set, SETTLE again 64 cycles, residual at most 1.5 steps |
| manual_trim | DCC.manual with code 100 and SWAP set | Manual code and SWAP applied at once and read back as 100 and 1 in STATUS[31:24], before the start and in MISSION, DCC step skipped, no flags |
| enable_cleared | enable cleared during DCC | Back to RESET with SWAP clear |
| word_source_prbs7 | rtl/bench/word_source_top.sv, as the lane runs it | 320 bits from the second rising edge obey x^7 + x^6 + 1, repeat every 127 bits and start with the seed |
| timeout_taps_no_write | A working duty path, a host that never writes | Time-out recorded in TAPS after exactly 4096 cycles, DCC locked without fail, reset taps in the register and on the outputs, PRBS7 sent in MISSION |
| timeout_taps_stale_and_refused_writes | An accepted write of 1, 22, 9 before the start, and a refused write of 53 units in TAPS | Time-out in TAPS after 4096 cycles, tap_error set, the register and the outputs back at the reset taps |
| timeout_dcc_once_reversing | A detector that holds DCC_UP low until the trim first reaches code 0 and high from then on, a host that writes in TAPS | Time-out recorded in DCC after exactly 4096 cycles, SWAP-clear lock at 127 and no SWAP-set lock recorded, trim 64 with SWAP clear, DCC.fail set and locked clear, TAPS run as usual with the host's taps, PRBS7 sent in MISSION |
| timeout_dcc_and_taps | The same detector and a host that never writes | Both time-outs at their counts, STATUS.timeout_state holds DCC, trim 64 and reset taps |

The read-back of the applied trim and SWAP is checked in every case that ends a calibration: the bring-up, convergence, seed range, table, rail, opposite-rails, restart and DCC time-out cases, and manual_trim. STATUS[30:24] and STATUS[31] read at the end must equal the trim and swap pins, and a watch compares them with the pins on every cycle in which STATUS is addressed, which covers the SWAP-set lock. The calibration cases also require that SWAP is read back set at least once.

Each time-out is made to fire by holding the event that its step waits for, never by changing a parameter of the logic: the DCC cases hold the detector, and the TAPS cases hold the host's write.

The project tests in tests/test_logic_bench.py check the measurement itself: the reset test counts exactly 4 unknown bits when the reset of postcode is removed, the script fails when model/duty_path.sv is missing, prbs31_word matches the reference sequence of benches/prbs.py from its all-ones seed, the bench fails exactly the two DCC time-out cases when DCC_TIMEOUT is raised to 8192 cycles (past the 5151 cycles of the once-reversing detector), and it fails exactly timeout_taps_stale_and_refused_writes when a refused tap write is let count as the host's write. Three wrong read-backs are caught as well. With the loop's trim and swap in STATUS[31:24] in place of the applied ones, exactly manual_trim fails. With DCC.code and DCC.swap there, or with trim and swap in the wrong order, every calibration case fails (60 and 61 cases).

## Results

The figures come from the RTL in Icarus 13 around the real-number duty path model (no transistors), in the run `signoff sim signoff/bastap.toml logic --out build/runs/log_logic` on revision 3621b57 with the changes of this work.

| Figure | Value |
|---|---|
| failures (71 cases) | 0 |
| unknown_outputs | 0 |
| Worst residual mismatch over the convergence and seed range cases, tt / ss / ff | 0.125 / 0.236 / 0.065 ps |
| Longest DCC calibration over the same cases, tt / ss / ff | 1598 / 1845 / 1370 cycles (2.0 / 2.4 / 1.8 µs) |
| bring_up_tt, _ss, _ff: trim code, residual | 68, −0.030 ps / 60, +0.232 ps / 73, +0.029 ps |
| finding9_ff_5.5ps_offset_+1.2 | lock codes 125 and 127, trim 127, residual −1.09 ps, fail set |
| unreachable_tt_-12ps, unreachable_ss_+15ps | both locks at 127 (2700 DCC cycles), both at 0 (2738), the rail code kept, fail set |
| opposite_rails_stuck_high, _stuck_low, _tt_offset_±12ps | lock codes 127 and 0 or 0 and 127, trim 64, fail set, 2719 DCC cycles, no time-out |
| timeout_taps_no_write | time-out in TAPS after 4096 cycles, taps 2, 20, 8, MISSION 4661 cycles after the start |
| timeout_dcc_once_reversing | time-out in DCC after 4096 cycles, SWAP-clear lock 127, trim 64, MISSION 4231 cycles after the start |
| CPU time of the bench (both benches, compile included) | 5.9 s for the whole signoff sim |

The read-back of the applied trim in STATUS[31:24] was added after that run. On revision 4fe2fa5, `signoff sim signoff/bastap.toml logic --out build/h_logic` gave failures 0 of 71 cases and unknown_outputs 0, with the same case figures as in the table, and manual_trim read back trim 100 with SWAP set.

The same testbench, built with `verilator --binary --timing` as a cross-check outside the sign-off bench, printed the same 71 case lines (about 48 s to compile and 0.2 s to run).

The model brings the slice up through the TAPS step as described above. `signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/log_model_CORNER` (same revision and changes, the model with its parameters from schematic block runs) reached TAPS after 1021, 1268 and 698 polled cycles at tt, ss and ff, found the recorded 13 words to be PRBS7, wrote its chosen taps 16 cycles into TAPS at every corner, and reached MISSION 64 cycles after the write without a time-out. It chose pre 1, main 22, post 9 at tt and ff and pre 2, main 21, post 9 at ss, with trim codes 68, 60 and 73 (lock codes 90 and 46, 88 and 31, 86 and 59) and eyes of 90.73, 89.33 and 88.51 mV. The model prints the read-back of STATUS[31:24] when it reaches TAPS and reports an error when it differs from the trim and SWAP that it applies. The run `signoff sim signoff/bastap.toml model --corner tt --out build/h_model` on the files of revision 4fe2fa5 (its model parameters from schematic block runs) read back trim 67 with SWAP clear, equal to the applied code, and chose pre 1, main 22, post 9 with a 90.38 mV eye. The ss and ff corners were not rerun with the read-back. The duty-path block runs of the same three runs printed the trim steps and untrimmed errors that the testbench uses (0.1252, 0.2829 and 0.0812 ps a code, −0.533, +1.365 and −0.704 ps at code 64).

Verilator lint with -Wall is clean on the logic and on the model (`make lint`). Yosys maps bastap_logic to generic gates with no latch and passes its check (`make synth_logic`, 1049 cells on revision 4fe2fa5). The kit's stock OpenROAD flow places and routes it (`signoff sim signoff/bastap.toml flow --out build/runs/log_flow`, same revision and changes) with no routing violation, 33.9 ps of setup slack at the slow library corner (word[22]) and 11.4 ps of hold slack at the fast one, with a 5 % derate (doc/flow.md). The word's clock-to-output moved to 581.1 ps (latest bit, slow library), 286.5 ps (typical midpoint) and 135.5 ps (earliest bit, fast library), so `make launch` (the same flow, with identical figures) rewrote flow/launch_delay.txt to 565, 270 and 120 ps, and benches/serializer.sp launches at 581, 286 and 136 ps. The serializer bench at ss with the new launch (`signoff sim signoff/bastap.toml serializer --corner ss --out build/runs/log_serializer_ss`) kept 58.6 ps of rank 0 setup and 581 ps of hold, with no bit out of order. The lane was not rerun with the new launch delays. Since then each half of the word has an output budget of its own, and the launch delays follow the PRBS paths to the word. The flow run of `make launch` on revision 7098472 (build/flow, routed logic at the kit's library corners) gave 46.6 ps of setup slack at the slow library (CTRL.pattern to word[11]), 12.8 ps of hold slack at the fast library, no routing violation, and launch delays of 410, 220 and 119 ps at ss, tt and ff (Logic flow, Results and Launch delays for the lane).

## Word source for the lane

rtl/bench/word_source_top.sv runs bastap_logic for the lane through d_cosim: clk in, word[31:0] out, reset held for the first two rising edges, no register access and DCC_UP tied low. From reset it sends PRBS7 from its seed, so the word of the second edge is the seed word. `make word_source` builds it into build/word_source/prbs7_word.vvp, which benches/word_source.sp reads. The bench word_source_check at tt (`signoff sim signoff/bastap.toml word_source_check --corner tt --out build/logic/word_source_check`) gave no word or bit error in 256 bits (the lane's harness, with the RTL running in Icarus through d_cosim).

## Planted fault

tests/faults/logic_swap_not_inverted.patch removes the inversion of DCC_UP while SWAP is set. The SWAP-set lock then runs to a rail, so every case that checks a calibration fails. In a copy of the project (revision 3621b57 with the changes of this work) with the patch applied, `bash benches/logic_bench.sh` gave failures = 59 of 71 cases, against 0 without it. The twelve cases that still pass check no calibration (registers, patterns, the word source, manual trim, enable, the TAPS event) or a held detector, which fires the DCC time-out whichever way the second lock steps.

## Known limits

- The corner trim steps and untrimmed errors are those of the duty-path block runs without mismatch, and the trim is taken as linear between its rails. The table case takes its backward MSB step from the measurement of the former six-bit trim at ss, which the seven-bit trim no longer has (every step of dcc_range is positive).
- The model's detector is a sign with a first-order lag. It has no hysteresis and no metastability, and its offset is a constant.
- The manual code is not checked against the loop's result, and a manual write during DCC ends the step with the loop stopped.
