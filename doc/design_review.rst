Design review
=============

The plan of the slice was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults that they could show. A second reading of the plan and the specification later added two cases on the duty loop (D1 and D2 below). Every fault in the table held for the plan as it then stood, and the plan now carries its fix. No limit of the specification was eased.

The severity says what the fault would have cost: a row that it blocks, or margin that it costs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - E and O entered ffe_delay on opposite CK edges. Both rank 3 outputs change together, 28 to 55 ps after CK rises from ff to ss, so with six latches the first E and O latches closed 40 ps apart and left under 10 ps of window at one corner. Every even and odd bit pair would then swap.
     - Blocks prbs7_errors
     - Both first latches (L1E, L1O) are transparent while CK is low and close on the same rising edge. The odd chain has a seventh latch.
     - ``make review``: the crossing bench (clkdiv16 stage 1, rank 3 and ffe_delay with real loads) prints both entry margins at tt, ss and ff, each with wires at 1 and 2. Results below. The lane's prbs7_errors at every corner.
   * - 2
     - mux2_tspc passed input A in the phase in which A changes, so each A slot started with a runt of the old bit. At rank 3 at ss the slot settled about 4 ps before the next latch closed.
     - Blocks prbs7_errors at ss
     - A is passed while the select clock is low, and B through a latch transparent while the clock is low, so each input is held for its whole selected phase.
     - ``make review``: the mux_settle bench prints each slot's settle time against the next capture edge, loaded by the next rank. Results below.
   * - 3
     - The lane launched D with no clock latency. d_cosim switches D as WCK crosses the bridge threshold, and one kit buffer adds about 18 ps at ff, which was the whole hold margin at rank 0. The lane tested a race that the chip does not have and never the setup side.
     - Costs margin, false errors at ff
     - The lane delays D by the logic's launch delay and prints the rank 0 setup and hold margins. The delays were assumed at 80, 150 and 300 ps at ff, tt and ss, and now come from the word's clock-to-output in the logic's flow (119, 268 and 552 ps, flow/launch_delay.txt, doc/flow.md).
     - The lane at tt, ss and ff (rank0_setup_ps, rank0_hold_ps, in the datasheet's Results), and the flow bench's clock-to-output. Results below.
   * - 4
     - The duty replica turned its own rise and fall skew and the StrongARM offset into duty error, 1.2 to 2.5 ps plus about 2 ps at ss, which PRBS data never sees.
     - Blocks duty_mismatch_trimmed at ss
     - The logic locks with the replica inputs at 1/0 and at 0/1 (SWAP) and applies the mean of the two codes, which cancels both terms.
     - The duty bench at tt, ss and ff (16 seeds with threshold mismatch) prints both lock codes of every seed and the trimmed mismatch, see the duty page. The logic bench's converge cases run both locks with offsets of both signs, see the logic page.
   * - 5
     - WCK sampled the duty_rc ripple at one fixed phase. A single 4 ns pole left 3.5 mVpp of ripple per side, up to 0.4 ps of lock error that no vote removes.
     - Costs margin
     - Two RC sections of about 1 ns each cut the ripple below 0.2 mV.
     - The duty bench prints the ripple at the StrongARM's sampling instant: 0.086 mV at tt and 0.007 mV at ss (duty page).
   * - 6
     - The duty budget came to 3.4 to 4.2 ps when recomputed. Sixty fins a side give a 3 sigma offset of 16.4 mV, and the trim step at ss is about twice its ff value.
     - Costs margin
     - The swapped double lock, the two RC sections and a sixth trim bit that holds the ss step at 0.4 ps bring the budget to about 2.0 ps. The trim later took a seventh bit (R3).
     - The duty bench reports the lock codes and the trimmed mismatch. Its worst of 16 seeds at each corner is the duty row of the datasheet's Results. Each selector's A-path against B-path clock delay, a term that the budget did not carry, makes most of what remains (1.21 ps standard deviation at ss). The dcc_range bench measures the seven-bit trim at CKD (clock generator page).
   * - 7
     - The model's driver pulse was taken into the pad alone. Without the line's 50 ohm the pad pole at ss falls from 30.7 to 14.6 GHz, and the model's eye came out 26 to 32 % low.
     - Blocks model_agreement at ss
     - Each tap's pulse is taken into the lane's own load (pad, channel and far end), and the driver bench always loads the pad with the line.
     - The model takes each tap's pulse into the pad, lead, channel and far end. The lane bench prints model_error_pct over the chosen codes, pre 0 main 22 post 10, and pre 2 main 20 post 8 at tt, ss and ff (lane and model pages).
   * - 8
     - The CI budget left out the duty bench. Twenty seeds at three corners and doubled wires made 120 closed-loop searches, far past the 30-minute run limit.
     - Blocks CI
     - Fast RC sections, both locks by bisection from a settled start, 16 seeds in parallel workers at most 60 CPU s each, and the doubled-wire duty study as a make target.
     - The duty bench prints its CPU time per seed, and the README records the whole CI's CPU time.
   * - 9
     - On saturation the loop returned to mid code. A part that needs +5.5 ps with 1.2 ps of offset reached the rail still short and was left at 5.5 ps, where the rail code would leave 0.5 ps.
     - Blocks duty_mismatch_trimmed for such parts
     - On saturation the loop keeps the rail code and sets fail.
     - The logic bench's finding9 cases (5.5 ps of error, 1.2 ps of offset of both signs, 0.07 ps steps) end in MISSION with fail set at the rail code (logic page).
   * - D1
     - The sign of DCC_UP was undefined. SWAP reverses the raw comparator decision for the same CK error, and nothing inverts it back. A loop that steps up on DCC_UP in the swapped lock walks away from balance, reaches a rail and flags a good part as failed. The duty bench's own bisection and a real-number detector in the logic bench could share the same wrong reading.
     - Blocks duty_mismatch_trimmed and the logic bench
     - TRIM's direction is defined by the clkgen bench (see the clock generator page). DCC_UP's meaning must be stated for both SWAP values, measured on the transistor detector, and given to the model. The logic inverts the decision while SWAP is set.
     - The detector bench measures DCC_UP at a known duty error of each sign with SWAP clear and set at tt, ss and ff, and row detector_sign holds its sign errors at 0 (duty page). The logic inverts DCC_UP while SWAP is set, and the planted fault that drops the inversion fails the logic bench.
   * - D2
     - A detector offset can rail one lock. At ff the trim reaches about 6 ps, and a 16 mV offset is worth about 1.7 ps. A clock that needs +4.5 ps then asks for +6.2 ps in one lock, rails, and leaves the part overcorrected by about 1.5 ps, 3.2 ps in all with the other terms, although the right code was in range.
     - Blocks duty_mismatch_trimmed for such parts
     - The trim range must cover the needed correction plus the detector's worst error at the same step (a seventh bit, or a wider range at the ss step of 0.4 ps). The loop always runs both locks and applies their mean, and the duty bench uses the logic's rail rule.
     - The rebuilt trim covers at least +12.25 / -12.42 ps about code 64 at tt, ss and ff with wires at 1 and 2 and steps at most 0.225 ps at ss, every step positive, measured at CKD by dcc_range (``make wires_runs`` on revision 81a1173, Doubled wires page). With junction areas and the former cells it covered +5.09 and -5.22 ps at ff (revision 7767260). The logic runs both locks and keeps the rail code on saturation (logic bench), and the duty bench applies the same rules.

Changes found in simulation
---------------------------

The crossing bench showed that E and O reach ffe_delay 50 to 66 ps after CK rises at ss, not the 28 to 55 ps that finding 1 assumed, because the first divider stage takes about 36 ps and the falling edge of a rank 3 B slot about 29 ps more. The first latches then missed bits at ss. Every latch and selector of ffe_delay now runs on CK and CKB delayed by two inverting stages (the leaf cell ck_delay), so the whole stage captures later and its taps stay aligned. This is a change of the architecture, and it was reviewed with the first lane below (R1 to R3).

Source and drain junction areas were later put on every device (finding L4, junctions page). They add about 31 aF to the drain of every fin, which slowed the rank 3 crossing until it missed at ss with normal wires (L1O setup -8.1 ps), raised the trimmed duty mismatch at ss from 2.27 to 4.58 ps, and made the trim step back from code 63 to 64. Rank 3, the divider's output buffer, latch_hr and the ck_delay load were changed for R2 below, and the clock buffer, the trim and sel2 were sized again for the duty row (duty page, and the failure notes junction_*.md and duty_after_rank3_fix.md).

Review of the delayed clock and of the first lane
-------------------------------------------------

A reviewer with no part in the design read the delayed clock of ffe_delay against the specification and the plan (R1 to R3). Two further reviews read the first lane's netlists, reran short block decks and read its waveforms (L1 to L7). No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The duty replica could not reach the delayed clock. On CK the loop would trim CK and leave ck_delay's own odd/even error (1.0 to 2.2 ps) in the taps.
     - Blocks duty_mismatch_trimmed
     - The replica sel2 sits inside ffe_delay on the CKD and CKBD wire of the tap selectors. ffe_delay takes SWAP and brings out DY and DYB.
     - The duty bench at tt, ss and ff with threshold mismatch (duty page). It shows a remaining term that the replica does not share, each selector's A-path against B-path clock delay, which sets most of the trimmed mismatch in the datasheet's Results.
   * - R2
     - The planned rank 3 fix cannot restore 15 ps at ss with wires doubled. The B slot's L1E setup is -7.9 ps there.
     - Blocks wires_doubled_errors, costs margin
     - Rank 3's B slot must arrive at least 18 ps earlier at ss with wires doubled, with the ff hold kept at 15 ps. Rank 3 (mux2_tspc) now switches its four output edges at equal strength with no fight between its branches, the divider's output buffer drives C2 harder, latch_hr is twice as wide, and ck_delay's first stage carries 7 fF, so CKD comes 4.1 ps later. The L1E output arrives 18.2 ps earlier at ss with wires doubled. ck_delay was later rebuilt from four settled inverters a phase (17/12 fins with 3.5 fF·cscale, 13/9, 32/23 and 64/45), which keep CKD's low time steady and its edges sharp, so that L1E opens sooner (ffe_delay page).
     - The crossing bench at tt, ss and ff, each with wires at 1 and 2 (``make review`` on revision 81a1173, whose circuits are those of df6e65b, results below). Every setup and hold is at least 15 ps with no bit out of order. The tightest are the L1E setup at ss with wires doubled, 16.6 ps, and the entry hold at ff, 15.7 ps. The lane at ss with wires doubled is in the datasheet's Doubled wires table.
   * - R3
     - The ff trim range was sized before ck_delay existed, and measured on CK. One lock can ask for 5.7 ps at ff and rail.
     - Costs margin, false fail flags
     - A seventh trim bit, measured at CKD with the real loads. ck_delay has a first stage about four times larger and balanced rise and fall delays. ckbuf and dcc_trim were later rebuilt, each pad phase with its own chain of a slow rise and a slow fall through resistors and binary nmos varactors on static code lines, and the trim was widened so that a 55/45 reference clock is trimmed on the nominal device at every corner (Clock generator page).
     - dcc_range at CKD over all 128 codes, each code held 8 CK periods (``make wires_runs`` on revision 81a1173, whose circuits are those of df6e65b, Doubled wires page): at least +12.25 / -12.42 ps about code 64 at tt, ss and ff with wires at 1 and 2, every step positive, the largest step at ss 0.225 ps. The former cells gave +5.09 / -5.22 ps at ff on revision 7767260.
   * - L1
     - The lane was measured while the tail bias was still settling, so energy read 19 to 27 % low and the eye was read on a growing signal.
     - False figures on energy and eye height
     - The lane starts from an operating point of the slice taken in the same run and fails when the far-end termination's mean current moves by more than 1 % between the first and last quarters of its window. The logic's SETTLE step covers the bias time constant.
     - supply_drift_pct at every corner and setting, which fails the lane above 1 % (lane page, Measurements), and a test on a ramping synthetic current.
   * - L2
     - The lane read the eye height at the eye's edge (38.6 mV at ss against 49.5 mV at the centre of the same waveform).
     - False figure on eye height
     - Every sampling phase is aligned on its own, the eye is measured around its centre, and the width comes from interpolated edges.
     - A test with a peaked eye whose centre sits at phase 34 of 40, and the lane at tt, ss and ff (lane page).
   * - L3
     - The three tap lines carry unequal loads, so MAIN lags its place by 2.1 to 3.2 ps.
     - Costs margin
     - Every tap line carries the same load, and the ffe_delay bench loads each tap as the driver does. The predriver takes idle half-size input stages (its loads parameter), so that every tap line carries 17 n and 17 p fins of input.
     - The ffe_delay bench loads each tap with the real ffe_driver and prints each tap's offset from the mean of the three: at most 0.06 ps at tt, ss, ff and ss with wires doubled (`signoff sim signoff/bastap.toml ffe_delay --corner C`, transistors, ffe_delay page). The tap lines measure 4.27 to 4.29 fF at tt (FFE driver page).
   * - L4
     - No device carries junction geometry, which could add up to about 90 fF a side at the pad.
     - Could block return_loss
     - Junction area and perimeter from one rule per fin on every device, and output pairs no larger than the tail current needs. The rule (918 nm² and 68 nm a fin, from the fin pitch and the contacted gate pitch) is written once in the device symbols, and the output pairs went from 192 to 96 fins a unit.
     - The junction bench reads one fin's drain capacitance with and without the rule (42.5 and 11.3 aF at tt, junctions page). The driver bench gives the return loss at every corner and with wires doubled (datasheet, Results and Doubled wires). The 14 dB aim is not reached at ss, where the pad and termination alone leave 14.6 dB (signoff/pending, return_loss_aim).
   * - L5
     - Slow and cold is not covered, where the main tail node dips to 0.126 V under PRBS7.
     - Costs margin
     - Each block's shortest bench runs once at the crossed corners.
     - ``make corners`` runs each block's shortest bench at ss and -40 °C, ff at 0.665 V and 125 °C, and both passive crossings, from the corners of corners/bastap_crossed.toml, and writes the crossed-corner page. On revision 81a1173 (whose circuits are those of df6e65b) every block works at every crossed corner and every judged figure meets its limit or aim: the crossing keeps at least 15.1 ps of setup and hold (the hold at ff with R and C 10 % high), the trim covers at least +10.42 / -10.46 ps with steps of at most 0.38 ps, the clock path's rows hold, the duty bench finishes at every crossed corner with both 55/45 cases trimmed and fail clear, and the driver keeps 12.3 dB of return loss (transistors, crossed-corner page). Earlier runs of the same target found the rank 3 B slot at 6.6 ps of setup at ss and -40 °C, the trim stepping back at code 64, a trim of ±5.8 ps at ff, 0.665 V and 125 °C, and the duty bench stopping at ss with R and C 10 % low on a StrongARM decision read too strictly, each mended since.
   * - L6
     - The tail DAC compresses by 4 to 6 % from code 1 to code 31, and IREF had no spread.
     - Costs margin for model_agreement
     - The model takes a per-code current table from a block run at the corner.
     - The model bench sweeps each tap's tail current at the corner: the current per unit falls 4.4, 5.5 and 3.9 % from code 1 to 31 at tt, ss and ff (model page). The driver bench takes irefscale, and ``make corners`` runs it at 0.9 and 1.1 at tt, ss and ff (crossed-corner page).
   * - L7
     - Data disturbs the bias line by 4.3 mV peak to peak.
     - Costs margin
     - Local decoupling on the tail gate nets. Every tail unit carries 24 fF (cscale) on its gate, and the bias filter went from 10 to 5 kΩ so that a code step still settles within the bring-up's wait. A tap write in MISSION does not settle so fast (T3 below).
     - The driver bench runs 127 bits of PRBS7 at the lane's codes and prints vb_ripple_mv and tail_gate_ripple_mv at every corner and with wires doubled (datasheet, Results, and FFE driver page).

Review of the trained slice
---------------------------

A later review recomputed the lane's eye, errors and energy from the saved waveforms of a clean-clone CI run and found the printed figures right within 1 %, and the logic passed every bad-input register sequence that was tried. It then read how the slice is trained: the trim path from the logic to the lane, the model beyond the project's own channel and wire load, the bring-up time-outs and the pages (T1 to T9). No limit was eased. T2, T3 and T4 are margins of the analog blocks, and all three are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The lane held TRIM at 64 with SWAP clear and dropped the trim code that the logic found on the model, so every lane ran untrimmed while the model's eye was taken at its trimmed residual.
     - model_agreement compared unlike cases
     - The lane's TRIM pins carry the logic's trim code from the model at the same corner and wscale (the mean of its two locks), and the lane prints trim_code. ``--codes`` runs the model for the code unless ``--trim`` gives one.
     - tests/test_lane.py sets codes 73, 60, 0 and 127 on the TRIM pins with the top's pins in both orders, and codes out of range fail. The lane at every corner prints trim_code (datasheet, Results).
   * - T2
     - The duty row passes by count, not at 3σ. At ss the 16 seeds give \|mean\| + 3σ of 4.06 ps against 3 ps, and the bench runs the main tap alone.
     - The binding duty row fails for a few percent of parts
     - The duty bench runs with pre 2, main 21 and post 9 and prints \|mean\| + 3σ, which the project's row duty_mismatch_3sigma holds at 3 ps. sel2's branch devices and output inverters were doubled, and the clock path settles (T4).
     - The duty bench at tt, ss and ff in the CI run of revision df6e65b (README, Results), and the failure note Duty 3-sigma at ss on the new clock path for the parts of the residual and the sel2 trials.
   * - T3
     - A tap write in MISSION collapses the driver. At the major carry (main 15 to 16) the output stays under 90 % of its swing for 12 to 17 ns in a study run, because each tail unit's 24 fF gate capacitor charges from VB when the unit turns on.
     - Burst errors on a retune after bring-up
     - Each tail unit is switched at its source, so its gate and its 24 fF stay on VB while it is off, and the bias diode sits on the same switch at a fifth of its size (FFE output driver page, Leaf cells and Tap writes).
     - The driver bench writes the major carry (1, 15, 9 to 1, 16, 9) and the move from the tt to the ss taps (1, 22, 9 to 2, 21, 9) under PRBS7 at every corner and prints code_step_min_swing_pct and code_step_settle_ns, held at 90 % by the project's row driver_code_step_swing (FFE output driver page, Tap writes, and the CI run in README, Results).
   * - T4
     - ckbuf's skewed nodes do not settle within a half period at ss, so a CKP edge displaced by 2 ps moves the same CKD edge by 2.52 ps and the next by -1.08 ps.
     - Erodes the duty and jitter margins
     - ckbuf, dcc_trim and ck_delay were rebuilt so that every node reaches 95 % of the rail within its half period at ss (Clock generator and ffe_delay pages).
     - The clock path bench (benches/clock_path.py) delays one CKP edge by 2 ps and prints the moves of the next two CKD edges, the duty gain from CKP to CKD and the lowest node swing. The project's rows clock_edge_memory, clock_edge_memory_wires_doubled, clock_duty_gain_low, clock_duty_gain_high and clock_node_swing hold them, and the CI run of revision df6e65b meets them (README, Results). The bathtub states the jitter gain of 1 that it assumes (Real-number model page).
   * - T5
     - The model took the replica skew from single-ended DY crossings, which put its two lock codes 45, 58 and 27 codes apart where the transistor locks sit within two codes on average.
     - The model was wrong about the loop, and its trim code reached the lane
     - The duty deck integrates DY − DYB as the StrongARM compares them, corrected for duty_rc's own droop. The replica's skew is under 0.01 ps, and the replica's view also sets the UI mismatch.
     - The model prints lock_code_clear and lock_code_set. The model page sets them beside the duty bench's locks at every corner (doc/failures/model_detector_crossings.md).
   * - T6
     - The model missed the doubled-wire loss by 24 % at ss, because each tap's pulse was driven from a bench stand-in for the selector, and the lane skipped the comparison when wscale was not 1.
     - The doubled-wire margins could not be read from the model
     - Each tap's pulse is taken behind real latch_hr and sel2 cells on a real ck_delay, with the tap wires, in its A and its B slot, and the lane compares the chosen codes with doubled wires.
     - The project's own row model_agreement_wires_doubled (lane.model_error_wires_doubled_pct at most 20 % at ss with wscale 2). Moving the pulses behind the real cells left the model 23.7 % high. The lane showed that with doubled wires a lone bit leaves the predriver 3.7 to 3.9 ps narrow at full swing, so the model now builds its step responses from runs of 8 UI and moves the edge that ends a lone bit by the shift that its bench measures (doc/failures/model_lone_bit_narrowing.md). The lane bench at ss with wscale 2 then gave 82.67 mV against the model's 84.39 mV at pre 1, main 21, post 10 and trim 65, 2.1 % (build/runs/c_lane_ss_w2 on revision 01855f0).
   * - T7
     - On a longer board line the model stopped on its own superposition check, because its 79-UI pulse record cut a tail that still held 0.67 % of the peak.
     - A board team could not read taps and eyes for another channel
     - The pulse record runs until its tail stays under 0.1 % of the peak, and the check's tolerance follows from that fraction. The eye bits also stop one cursor delay before the record ends (doc/failures/model_longer_line_superposition.md).
     - ``make model_long_line`` runs the tap search at tt on a line 1.25 times as long (17.6 dB at 12.5 GHz), model page.
   * - T8
     - RESET, SETTLE and TAPS were fixed counts under time-outs that could never fire, and the DCC time-out of 16384 cycles lay above the longest lock that any detector can force.
     - Dead logic
     - RESET and SETTLE have no time-out. TAPS waits for an accepted tap write since the start, and on its 4096-cycle time-out keeps the reset taps and sets STATUS. DCC times out at 4096 cycles, above every double lock of a working or stuck detector, with mid code and fail. Locks at opposite rails give mid code with fail.
     - The logic bench fires each time-out with the product's parameters by holding its event (a host that never writes, a detector that reverses once and never again), and runs opposite-rail locks in both orders (logic page).
   * - T9
     - doc/clkgen.md, doc/ffe_delay.md and a failure note described an earlier design, and the logic bench used the six-bit trim's duty errors.
     - The documents no longer described the design
     - The pages were rewritten from current runs, each figure naming its run, and every page under doc/ was read once against the netlists. The logic bench uses -0.53, +1.36 and -0.70 ps.
     - The clock generator and delay stage pages, with their runs on revision 7767260.

Review of the standing specification
------------------------------------

Once a clean clone signed off every row, five reviewers with no part in the design read the netlists and the saved waveforms at ss, reran short decks of their own, ran the duty bench with an input clock that carries a duty error, recomputed the duty statistics and the lane's figures, drove the logic with 32 bad-input cases and followed the README as a new user would (U1 to U11). The model held within 4 % of the transistors at every setting and line they tried, and the recomputed eye, errors and energy agreed within 1 %. No limit was eased. U3 to U7 are margins of the clock path, the duty bench and the driver. U3 to U7 are built. U6's common-mode ripple misses its aim of 20 mVpp at tt and ff and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - ``make lane`` printed every tt figure and then exited 2, because the project's doubled-wire model row judged a figure that the lane printed only with wscale 2, and `signoff sim` judges every row of a bench at the one point that it runs. The target was also silent for 15 minutes.
     - A new user's first run ended in an error
     - The project's row model_agreement_wires_doubled judges lane.model_error_pct at ss with wscale 2. The lane prints that name at every point, and with wscale 2 it compares the chosen codes alone, as the row says. A bench entry of its own would have run the ss lane with doubled wires twice in CI. ``make lane`` follows the bench's command log while it runs and ends with the paths of the eyes and the CPU lines.
     - tests/test_make_lane.py runs the target with a stand-in for `signoff sim` (progress, order of the output, exit status). tests/test_lane.py checks the one comparison name at wscale 1, 2 and 3 with known answers. The run of ``make lane`` on a clean clone with an empty HOME is recorded in the README (Running).
   * - U2
     - On a loaded machine a project test killed ngspice at a 120 s wall-clock limit, and .ci/run exited 2 while the sign-off passed. The tests' simulations ran outside the core slots.
     - A landing could be refused for the machine's load
     - Every simulator run of the benches and the tests goes through benches/cores.py, which holds a core slot and stops a runaway at a CPU-time limit (RLIMIT_CPU through prlimit) with a message that names the command and the limit. No test or bench has a wall-clock limit.
     - tests/test_cores.py (a short run passes, a CPU-bound loop is stopped, a missing command fails, the slot is held and freed) and tests/test_cpu_limits.py (each bench's stop path). The CI run in the README.
   * - U3
     - Each duty decision reads the replica 3 CK periods after the clock path starts from its operating point, when CKD's high-minus-low time is still moving at ss (+3.78 ps against +3.13 ps settled). The nominal lock moves from 66 to 69.
     - The duty row and the model comparison read a clock that the chip never sees
     - Each decision fires the StrongARM 8 CK periods after the clock path starts, when CKD's high-minus-low time is within 0.04 ps of its value after 16 periods at ss, and takes the logic's vote of three (Duty-cycle detector and loop page).
     - The duty bench at every corner. Its nominal device locks at the codes that the logic finds on the model at tt, ss and ff in the CI run of revision df6e65b (README, Results).
   * - U4
     - Over the 16 seeds \|mean\| + 3σ is 2.17, 3.99 and 1.52 ps at tt, ss and ff, against 3 ps.
     - A few percent of parts miss the binding row
     - As T2, on a settled clock.
     - duty.mismatch_3sigma_ps at tt, ss and ff, held by the project's row duty_mismatch_3sigma and met in the CI run of revision df6e65b (README, Results).
   * - U5
     - A 55/45 reference clock (±4 ps on 80 ps) rails both locks at ff and sets fail with −3.75 ps left. At ss the clock path has a duty gain of 2 to 2.6.
     - A real reference clock can fail bring-up
     - The clock path passes an input duty error on with a gain of 1.0 to 1.2 (T4), and the trim covers about ±12 ps about code 64 at every corner. The datasheet states a tolerance of ±4 ps for the nominal device.
     - The duty bench runs its nominal device with the reference clock's high time 4 ps longer and shorter at every corner, held by the project's rows duty_refclk_high_plus4, duty_refclk_high_minus4 and their fail rows, met in the CI run of revision df6e65b (README, Results), and at the crossed corners (Crossed corners page).
   * - U6
     - At ss the CML pair's gates cross at 0.415 V, and the common source falls from 0.287 to 0.142 V at every data edge. The tail current swings from about 4.7 to 9.0 mA, and the pad's common mode moves by 55 mVpp. The driver page said the opposite.
     - Data-dependent current and common-mode noise on the pad
     - The predriver's last stage lets each output fall only after the other has risen (make before break), so the gates cross at 0.60 V at ss, 0.64 V at tt and 0.68 V at ff (FFE output driver page, Leaf cells).
     - The driver bench prints vtail_prbs_min_v and cm_ripple_mvpp under PRBS7. The project's row driver_tail_min holds the first at 0.2 V at ss (CI run in README, Results). The common-mode ripple's aim of 20 mVpp is missed at tt and ff and listed in signoff/pending (driver_cm_ripple).
   * - U7
     - The benches' supplies are ideal, so the supply ripple under PRBS7 (4.6 to 9.4 mA at ss) is never seen.
     - Supply-induced jitter is unmeasured
     - The lane runs at ss behind a stated package, grid and on-die decoupling (Lane bench page, Supply network).
     - The bench lane_supply (``benches/lane.py --supply-network``) prints the die's supply ripple, errors and eye, held by the project's rows lane_supply_errors and lane_supply_eye_height at ss (CI run in README, Results). The Lane bench page gives what the ripple costs against the ideal supply.
   * - U8
     - serializer.sp carried no wire on its rank nets or its WCK, C8 and C4 runs, bastap.sp's WCK was lighter than the crossing bench assumed, and the word source's 1.5 kΩ moved the word half as much as the logic's output cell with doubled wires.
     - The crossing margins with doubled wires were optimistic
     - Route estimates at 0.2 fF/µm times wscale on the rank nets and the WCK, C8, C4 and C2 runs are parameters of the levels, which the crossing, serializer and mux_settle benches and the model's block decks read (benches/level_wires.py). The word source's resistance follows the slope of the kit's BUFx2 at each corner (2470, 3700 and 1680 Ω at tt, ss and ff).
     - tests/test_level_wires.py and tests/test_word_drive.py. ``make review_runs`` and ``make wires_runs`` on a clean clone of revision 091a043, tabled in the Recorded runs below and on the Doubled wires page. The rank 3 crossing at ss with doubled wires kept 13.2 / 13.5 ps of L1E / L1O setup there, under the 15 ps of the plan. The four-stage ck_delay later restored it (R2).
   * - U9
     - Every word bit had the output budget that only bits 0 to 15 need, the launch delay followed a static control register, setup was printed at the slow library only and hold at the fast only, and the parser took the last of repeated lines.
     - The launch delay described a static path, and two of four checks were unprinted
     - Bits 0 to 15 and 16 to 31 have output budgets of their own, the launch delay follows the paths from the PRBS generators, the flow bench prints setup and hold at both library corners, and its parser refuses a repeated, missing or garbled line.
     - tests/test_flow.py, and the flow bench of the CI run (Logic flow page, datasheet Results).
   * - U10
     - Results were copied by hand into five documents and went stale, and the datasheet lacked the STATUS map, the read-back of the applied trim, the register timing, the polarity, the latency, the clock tolerance and the lock time.
     - The documents disagreed with the design after every change
     - scripts/results_tables.py writes the result tables of the README, the datasheet and the model page from a sign-off run between generated markers, the plots carry their run's revision, and other pages point to the tables. STATUS[30:24] and STATUS[31] read back the applied trim and swap, and the datasheet's bring-up sections answer the board team's questions.
     - tests/test_results_tables.py and tests/test_plots.py. ``make tables`` and ``make plots`` on the CI run of revision ef31063. The logic bench checks the read-back in every lock, fail and manual case.
   * - U11
     - The lane could not run the longer or shorter lines on which the model runs its tap search, the model printed a width for its chosen setting only, and "eye at the centre" was the best phase.
     - A board team could not check another channel on transistors
     - The lane takes the model's line length (BASTAP_CHANNEL_LENGTH), the model prints the width of every setting that it compares, and the pages say that the eye height is read at the best phase.
     - tests/test_lane.py (the deck at 1.25 and 0.8, refused lengths). ``make lane_long_line`` on revision ac73ed9 ran the lane at tt on a line 1.25 times as long (17.6 dB): 0 errors in 384 bits over three settings, the model within 5.6 % of the transistors (Lane bench, A longer line).

Recorded runs
-------------

The runs below come from transistors (schematic netlists of the leaf cells with junction areas, no layout). The crossing and mux_settle figures come from `signoff sim` of each bench at tt, ss and ff, each with wires at 1 and 2, on a clean clone of revision 81a1173 (whose circuits are those of df6e65b), as `make review_runs` runs them, with the route estimates of the levels. The lane's rank 0 margins come from the lane runs of `signoff run signoff/bastap.toml` in the CI run of revision df6e65b on a clean clone, copied into build/review by `make review_table` before scripts/review_table.py wrote the table. A margin under 15 ps is a listed miss, not a CI failure. The crossing bench builds rank 2 from mux2_latch, as the serializer does, and so does the mux_settle study.

The crossing bench times every figure against the delayed clock CKD that closes the first latches. The mux_settle bench drives its cells from bench clocks with an assumed divider delay of 15 ps, so its margins are those of the cell against an ideal capture edge. The real clock path, with its measured divider delays, is the crossing bench.

.. include:: review_runs.rst
