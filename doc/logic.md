# Logic

The logic of the slice runs on WCK (781.25 MHz) with a synchronous active-low reset. It sends the 32-bit word to the serializer, holds the tap codes and the duty trim, brings the slice up and closes the duty-cycle loop around the detector. It is synthesisable SystemVerilog in rtl/, one module a file:

| Module | File | Contents |
|---|---|---|
| bastap_logic | rtl/bastap_logic.sv | Top: word selection, trim and tap outputs, STATUS |
| bastap_registers | rtl/bastap_registers.sv | CTRL, TAPS, DCC and WORD, and the read multiplexer |
| bastap_sequencer | rtl/bastap_sequencer.sv | Bring-up steps, their counts and time-outs |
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

The parameters of bastap_logic set the step counts and time-outs below. Their defaults are the product values, and only the testbench changes them.

## Registers

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start, [3:2] pattern (0 fixed word, 1 PRBS7, 2 PRBS31, 3 clock) | PRBS7, enable 0 | start reads 0 |
| 1 | TAPS | [2:0] pre, [7:3] main, [11:8] post | pre 2, main 20, post 8 | read and write |
| 2 | DCC | [6:0] code, [7] manual, [8] swap, [9] locked, [10] fail | code 64 | [9] and [10] read only |
| 3 | STATUS | [2:0] state, [3] timeout, [4] tap_error, [5] dcc_fail, [6] dcc_locked, [13:7] lock code with SWAP clear, [20:14] lock code with SWAP set, [23:21] state whose time-out fired | 0 | read only |
| 4 | WORD | [31:0] fixed word | 0 | read and write |

Addresses 5 to 7 read 0 and ignore writes. The states are 0 RESET, 1 SETTLE, 2 DCC, 3 TAPS and 4 MISSION.

A TAPS write of more than 32 units (pre + main + post) is refused. The old codes stay in the register and on the outputs, and STATUS.tap_error is set. The next accepted TAPS write clears it.

Tap writes reach precode, maincode and postcode in TAPS and MISSION only. Before that the outputs hold the reset codes, so the bias line settles once, on its final load, in the TAPS step. In MISSION a write reaches the outputs one cycle later.

With DCC.manual set, the trim and SWAP outputs come from DCC.code and DCC.swap, and the DCC step ends at once without running the loop. Otherwise they come from the loop. DCC.code also reads back what was written, not the applied code, which you find on the trim output and in the STATUS lock codes.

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

| Step | What it does | Length (cycles) | Time-out (cycles) |
|---|---|---|---|
| RESET | Clears the flags and lock codes, puts the trim at the nominal code 64 with SWAP clear | RESET_CYCLES = 4 | RESET_TIMEOUT = 16 |
| SETTLE | Waits for the driver bias and the dividers | SETTLE_CYCLES = 64 (82 ns) | SETTLE_TIMEOUT = 128 |
| DCC | Sends the clock pattern and runs the duty loop | Until the loop ends | DCC_TIMEOUT = 16384 (21 µs) |
| TAPS | Applies the TAPS register and waits for the bias to settle on its new load | TAPS_CYCLES = 64 | TAPS_TIMEOUT = 256 |
| MISSION | Sends CTRL.pattern with the applied codes | Until stopped | None |

The bias line (5 kΩ into 200 fF, with 24 fF on every tail gate) settles within 1 % in 43 ns at tt and 51 ns at ss after a step of the tap codes from zero (FFE driver page), so 64 cycles (82 ns) cover it. The DCC time-out is above the longest possible calibration, which is two locks of at most about 200 steps of 19 cycles each. MISSION has no step to finish and so no time-out.

A time-out sets STATUS.timeout and records the state in STATUS[23:21]. Bring-up then goes on to the next step, so the slice always reaches MISSION and software reads the flags. A DCC time-out also sets DCC.fail, and the trim keeps the code that the loop had reached, with SWAP cleared.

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
| Saturated | Saturated | Mean, rounded half up (the rail when both rail at the same end) | fail |

The mean cancels the replica's rise and fall skew and the StrongARM offset, which SWAP does not invert, and keeps the true CKD duty error, which it does.

When one lock rails and the other does not, the loop keeps the rail code and sets fail, as design review finding 9 requires. A lock rails when the code it needs (the true correction plus the detector error of that lock) lies past the rail. If the true correction itself lies past the rail, the rail code is the best the trim can do. If only the detector error pushes that lock past the rail, the mean can be closer, and the rail code then costs at most the detector error. With 5.5 ps of error and 1.2 ps of offset at ff, the rail leaves 1.09 ps and the mean would leave 1.16 ps. When both locks rail at opposite ends the detector error exceeds the trim range, nothing is known of the true correction, and the loop applies the mean. In every saturated case the fail flag is raised and bring-up goes on to MISSION.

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

The testbench closes the loop of bastap_logic around model/duty_path.sv and prints each case with pass or FAIL as it runs. The trim steps at the three corners are the mean steps that dcc_range measured at CKD on the seven-bit trim with junction areas on every device: 0.125 ps a code at tt, 0.282 at ss and 0.081 at ff (duty page). The untrimmed errors of the bring-up cases are those that dcc_range measured on the six-bit trim at its nominal code (−0.96, −1.68 and −0.79 ps).

| Case | Setting | Checks |
|---|---|---|
| reset_values | Reset | Every register's reset value, trim 64, SWAP clear, taps 2, 20, 8 |
| prbs7_polynomial | Pattern 1 from reset | 1280 bits obey x^7 + x^6 + 1, repeat every 127 bits, hold 64 ones a period and start with the seed. The same bits break x^7 + x^5 + 1. |
| prbs31_polynomial | Pattern 2 | 3200 bits obey x^31 + x^28 + 1 and break x^7 + x^6 + 1, with 1400 to 1800 ones |
| clock_and_fixed_words | Patterns 3 and 0 | 0x55555555, then the WORD register |
| refused_tap_write | Writes of 53 and 33 units, before bring-up and in MISSION, and one of exactly 32 | Refused writes leave register and outputs alone and set tap_error. The 32-unit write is taken, clears it and reaches the outputs. |
| bring_up_tt, _ss, _ff | Untrimmed error of the corner, skew 0.5 ps, offset 0.8 ps | MISSION is reached through RESET (4 cycles), SETTLE (64) and TAPS (64) with locked set and no fail or time-out. The clock pattern is sent throughout DCC, the tap codes written before start are applied, PRBS7 resumes, and the residual mismatch is at most 1.5 steps. |
| converge_CORNER_error_E_offset_O | 30 cases: errors of 0, ±0.4 and ±0.8 of the trim range left after 1.7 ps of detector error, offsets of ±1.2 ps, skew 0.5 ps | Locked, no fail, both locks run, each lock code within one code of its ideal code, applied code the rounded mean, residual at most 1.5 steps |
| converge_tt_noise_0.15ps, converge_ss_noise_0.2ps | Decision noise of about one step rms | Locked, residual at most 1.5 steps plus twice the noise |
| converge_table_msb_back | tests/cases/trim_table_msb_back.txt: 0.2 ps steps with the MSB transition 0.33 ps backwards, error 0.45 ps, skew 0.4 ps, offset −0.9 ps | Locked, residual at most 1.5 steps plus half the backward step (0.465 ps) |
| finding9_ff_5.5ps_offset_±1.2, finding9_ff_-5.5ps_offset_-1.2 | 0.07 ps steps, 5.5 ps of error, 1.2 ps of offset, so one lock rails and the other locks | MISSION with fail set and locked clear, the rail code kept, residual equal to the rail's |
| unreachable_tt_-12ps, unreachable_ss_+15ps | Errors past the trim range | Both locks rail, fail set, rail code kept, MISSION reached without a time-out |
| restart_after_fail | A second start, without reset, after the unreachable case | Flags and lock codes renewed, locked set, SETTLE again 64 cycles, residual at most 1.5 steps |
| manual_trim | DCC.manual with code 100 and SWAP set | Manual code and SWAP applied at once, DCC step skipped, no flags |
| enable_cleared | enable cleared during DCC | Back to RESET with SWAP clear |
| word_source_prbs7 | rtl/bench/word_source_top.sv, as the lane runs it | 320 bits from the second rising edge obey x^7 + x^6 + 1, repeat every 127 bits and start with the seed |
| timeout_reset, _settle, _dcc, _taps | Separate slices whose step is held by a bench setting: RESET_CYCLES 64, SETTLE_CYCLES 1024, WAIT_CYCLES 1024 with DCC_UP held high, TAPS_CYCLES 1024 | The time-out fires at its product count (16, 128, 16384, 256 cycles), records its state, sets DCC.fail for DCC only, and bring-up reaches MISSION |

The project tests in tests/test_logic_bench.py check the measurement itself: the reset test counts exactly 4 unknown bits when the reset of postcode is removed, the script fails when model/duty_path.sv is missing, and prbs31_word matches the reference sequence of benches/prbs.py from its all-ones seed.

## Results

The figures come from the RTL in Icarus 13 around the real-number duty path model (no transistors), in the run `signoff sim signoff/bastap.toml logic --corner tt --out build/logic/sim`.

| Figure | Value |
|---|---|
| failures (54 cases) | 0 |
| unknown_outputs | 0 |
| Worst residual mismatch over the convergence cases, tt / ss / ff | 0.126 / 0.160 / 0.068 ps |
| Longest DCC calibration over the convergence cases, tt / ss / ff | 1749 / 1901 / 1407 cycles (2.2 / 2.4 / 1.8 µs) |
| finding9_ff_5.5ps_offset_+1.2 | lock codes 125 and 127, trim 127, residual −1.09 ps, fail set |
| unreachable_tt_-12ps | lock codes 127 and 127, trim 127, residual −3.81 ps, fail set |
| CPU time of the bench (both benches, compile included) | about 12 s, 15 s for the whole signoff sim |

The same testbench, built with `verilator --binary --timing` as a cross-check outside the sign-off bench, printed the same 54 case lines (about 50 CPU s to compile and 0.2 s to run).

Verilator lint with -Wall is clean on the logic and on the model (`make lint_logic`). Yosys maps bastap_logic to generic gates with no latch and passes its check (`make synth_logic`, 991 cells). The kit's stock OpenROAD flow places and routes it, and the routed logic meets setup at the slow library corner and hold at the fast one with a 5 % derate (doc/flow.md).

## Word source for the lane

rtl/bench/word_source_top.sv runs bastap_logic for the lane through d_cosim: clk in, word[31:0] out, reset held for the first two rising edges, no register access and DCC_UP tied low. From reset it sends PRBS7 from its seed, so the word of the second edge is the seed word. `make word_source` builds it into build/word_source/prbs7_word.vvp, which benches/word_source.sp reads. The bench word_source_check at tt (`signoff sim signoff/bastap.toml word_source_check --corner tt --out build/logic/word_source_check`) gave no word or bit error in 256 bits (the lane's harness, with the RTL running in Icarus through d_cosim).

## Planted fault

tests/faults/logic_swap_not_inverted.patch removes the inversion of DCC_UP while SWAP is set. The SWAP-set lock then runs to a rail, so every case that checks a calibration fails. In a copy of the project with the patch applied, `bash benches/logic_bench.sh` gave failures = 45 against 0 without it.

## Known limits

- The corner trim steps are assumptions until the seven-bit trim is measured at CKD. The table case takes its backward MSB step from the six-bit measurement at ss.
- The model's detector is a sign with a first-order lag. It has no hysteresis and no metastability, and its offset is a constant.
- The manual code is not checked against the loop's result, and a manual write during DCC ends the step with the loop stopped.
