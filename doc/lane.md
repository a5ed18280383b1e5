# Lane bench

The lane bench carries a PRBS7 word stream through the whole slice, the pad and the channel, and compares the bits at the far end with those sent. Every block of the data path is transistors: the leaf cells come from their xschem schematics and the levels above them from spice/. The bench is benches/lane.py. signoff runs it once for each corner as two command benches: `lane` (`benches/lane.py --lane`) and `model` (`benches/lane.py --model`).

## Modes

| Command | What it runs | Figures |
|---|---|---|
| `benches/lane.py --lane` | The real-number model (benches/model_bench.py) brings the logic up and chooses the tap codes, then the transistor lane runs at the chosen codes and at two other settings in one transient, with TRIM at the logic's trim code | The transistor figures of the chosen setting, trim_code, each setting's transistor and model eye height and width, and model_error_pct, which covers the chosen codes alone with wscale other than 1 |
| `benches/lane.py --model` | The model alone | The model's own figures, which signoff reads as model.NAME |
| `benches/lane.py --supply-network` | The model chooses the codes and the logic finds the trim code as for `--lane`, then the chosen setting alone runs behind the package, grid and on-die decoupling (see Supply network) | The transistor figures of the chosen setting, the die supply's ripple, lowest and mean value, the die ground's bounce, the codes, trim_code and the model's eye |
| `benches/lane.py --codes PRE,MAIN,POST` | The transistor lane at the given codes in one transient, in the order given (repeat the option for more settings). The model runs only to find the trim code and the pulse record, unless `--trim CODE` gives the trim | The transistor figures of the first setting, trim_code and each setting's eye height and width |

`--lane` fails with a message when benches/model_bench.py is missing. With wscale other than 1 (the doubled-wire study) it runs the chosen codes alone, so model_error_pct then compares that one setting with the model. The project's own row model_agreement_wires_doubled holds it at 20 % at ss with wscale 2. The figure keeps its name at every wire scale because `signoff sim` judges every row of a bench at the one point that it runs, and a name printed only at wscale 2 would fail `make lane` at tt as not measured. A bench entry of its own for the doubled-wire comparison would have run the lane at ss with wscale 2 twice in CI. Note that `signoff sim` at wscale 2 also judges the specification's model_agreement row on the one-setting figure. The two settings beside the chosen one are pre 0, main 22, post 10 (well away from the optimum) and the first cut, pre 2, main 20, post 8. If the model chooses one of these, pre 1, main 19, post 6 takes its place. You can run the lane at one corner with:

```
signoff sim signoff/bastap.toml lane --corner ss --at wscale=1 --out build/lane/ss
```

Without `--at wscale=1`, signoff also runs the doubled-wire variant.

`make lane` runs exactly this command at tt into build/lane_tt. While signoff runs, it prints the bench's progress from the command log of the run folder (build/lane_tt/spec/lane/tt_wscale_1.0/command.log), then signoff's summary (kept in build/lane_tt.txt), the paths of the three eye diagrams and the lines in which the model and the lane give their CPU seconds. It exits with signoff's status, which is 0 when every row of the lane bench is met at tt. The run costs about 10 to 11 CPU minutes (88 CPU s of block decks and 575 CPU s for the one transient of the three settings at tt on revision b15f3e3, see Simulation cost, One transient).

Every ngspice run of the lane holds a core slot and is stopped after 3600 CPU s, against the 450 to 650 CPU s that the transient of three settings takes. A run stopped at its limit fails the bench with a message that names the deck and the limit (see the README, Running). Every lane command works in $SIGNOFF_DIR and needs the corner from signoff. `--stop NS` stops the transient early and skips the measurements, and `--probe VECTOR` saves more vectors, which is how the speed comparisons below were run.

The lane runs on the project's 14 dB line unless BASTAP_CHANNEL_LENGTH gives another length, as a multiple of that line (above 0 and at most 4), which is the variable that the model reads. The length goes on the channel instance of every lane deck and into the model's block decks, so the model chooses its codes on the line that the transistors then run. The lane prints the length it ran as channel_length, and it stops before the transistor runs when the model reports another one. A variable that is set but empty, not a number, zero, negative or above 4 stops every mode with a message before anything is simulated. A longer line adds about 1.2 ns of delay for each added multiple of the 14 dB line, so the first sent bit's arrival moves by that delay, and the delay from the pad to the far end scales with the length (see Settings in one transient). A shorter line keeps the first arrival of the 14 dB line. With the variable unset, the deck is exactly the one of the 14 dB line.

## Deck

benches/lane.py writes one deck for all the settings (transient/lane.sp in the run folder), which runs in one ngspice with one thread, and one folder for each setting's eye (s1, s2, s3).

| Part | In the deck |
|---|---|
| Clock | CKP and CKN from 0 to VDD per side, 12.5 GHz, 10 ps edges (20 to 80 %), each through 50 Ω. Each side is a B-source trapezoid, which has the edges of a PULSE without its breakpoints. |
| Word | The logic (word_source_top in build/word_source/prbs7_word.vvp) in Icarus through d_cosim, clocked by the transistor WCK and launched 119, 220 or 410 ps after WCK at ff, tt or ss. These launch delays come from the word's clock-to-output in the logic's flow, less the word source's own 16 ps, and are read from flow/launch_delay.txt (doc/flow.md). Each bit leaves a bridge with 15 ps edges through 1.5 kΩ·rscale, which stands in for the logic's output flip-flop and buffer. WCK is loaded by one BUFx2 kit cell and 4 fF·wscale for the logic's clock tree. |
| Slice | spice/bastap.sp, connected pin by pin by the names on its .subckt line. TRIM carries the trim code that the logic found on the model at the same corner and wscale (the mean of its two locks, printed as trim_code), SWAP is low, DCC_UP is loaded by 1 fF as a logic input, and IREF is 50 µA. A pin that the bench does not know fails the run. |
| Channel | spice/channel.sp, 14.0 dB at 12.5 GHz between 50 Ω ports, or the length of BASTAP_CHANNEL_LENGTH on its length parameter |
| Far end | 50 Ω to a receiver supply at VDD and 150 fF per side |

The transient starts from the operating point of the whole lane, with the tap codes, the static data of the first word and the clock sources at time zero, so the driver's bias line (5 kΩ and 200 fF, with 24 fF on every tail gate), its tails and the channel with its T lines start settled. The dynamic nodes of the dividers and flip-flops have no DC path, so `.options rshunt=1e9` puts 1 GΩ from every node to ground (0.7 nA at VDD), and `gmin=1e-10` helps the StrongARM's latch through gmin stepping. If the operating point still fails, the run is repeated with rshunt=1e8 (7 nA at VDD), and the first log is kept as lane_start1.log. Nothing is cached between runs.

A start from zero (uic) was tried first, with the driver's and the channel's node voltages set from separate operating-point and settling runs of the driver. It left VB 23 mV high within the first 50 ps, because the devices' internal nodes started at zero while their pins did not, and VB then took about 3 ns a time constant to return (doc/failures/lane_start_from_zero.md).

The word source has its own check, `signoff sim signoff/bastap.toml word_source_check --corner tt`, which clocks it with a kit inverter and compares 256 bits with PRBS7. With the bridge and 1.5 kΩ it gave 0 errors in 6 CPU seconds at tt, and with the launch parameter at the 150 ps of that run the 50 % crossing came 167 ps after WCK, where the 64 kit cells gave 178 ps in 193 CPU seconds. The word source therefore adds about 16 ps of its own, which flow/launch_delay.txt takes off the flow's clock-to-output.

The transient runs to the end of the last setting's window (see Settings in one transient) with a 1.5 ps maximum step and KLU, with trtol at ngspice's default of 7, which the deck must set itself because of the word source's XSPICE devices. The operating point uses reltol=3e-3 and vntol=1e-5, and the transient after its first picosecond reltol=5e-3, vntol=0.1 mV and abstol=1 nA (see Simulation cost). Sparse 1.3 stalls on the word source's bridges.

### Settings in one transient

The settings run one after another in the same transient, the chosen setting first. The start of the first setting, with its operating point and the fill of the line, serves them all, and the logic's registers write the next setting's codes between them. Each tap code pin is driven by a register on the transistor WCK, as in the logic: an XSPICE flip-flop loads a request at the first WCK rise after it, and its output crosses mid-rail one launch delay after that WCK crossing, with a 20 ps edge. The requests are PWL sources at stated times. A thirteenth register, code_write, changes at every write, and the lane reads the time of each write from it. The registers hold the first setting at the operating point. A run of one setting keeps static sources on the code pins.

The write waits for WCK because the deck cannot know WCK's phase beforehand. WCK first rises at a phase that the dividers' operating point sets, and the retry with rshunt=1e8 has started them in another state, 255 ps away. A request therefore takes effect one launch delay after the next WCK rise, which is at most one word period (1.28 ns) later.

Each compared window starts at least one pulse record after its setting's data reach the far end. The record is the model's (pulse_record_ui, 143 UI at tt and 139 at ss on the 14 dB line). With `--codes` and `--trim` the model does not run, and the windows take 150 UI, the longest record on the 14 dB line (148 UI at ff) rounded up. For the first setting the data are the first sent bit, the word that rank 0 captures at the first WCK rise. For a later setting they are its write, which reaches the far end one pad-to-far-end delay later. The schedule is set before the run from these bounds:

| Bound | Value | Measured |
|---|---|---|
| Latest arrival of the first sent bit at the far end | 3.0 ns, plus 1.2 ns for each added multiple of the 14 dB line | 1.52 ns at tt and 1.56 ns at ss, with WCK first rising early in its period. A later first rise delays it by up to a word period. |
| Earliest delay from the pad to the far end | 1.0 ns a 14 dB line | 1.20 ns at tt and 1.21 ns at ss, to the bench clock's grid |
| Latest delay from the pad to the far end | 1.3 ns a 14 dB line | as above |
| Latest write after its request | one edge (20 ps), one word period and one launch delay | |

The first window starts one record after the latest first arrival. A later setting is requested so that its write, one launch delay or more after the request, reaches the far end only after the window before it and its guard UI. Its window starts one record after the latest arrival of the write. Every window starts on the bench clock's UI grid and holds 128 compared bits, and the transient ends 0.3 ns after the last window. With the model's record of 143 UI at tt (launch delay 220 ps) the schedule is:

| Setting | Write requested | Window start | Window end |
|---|---|---|---|
| 1 (chosen) | at the start | 8.72 ns | 13.84 ns |
| 2 | 12.66 ns | 21.20 ns | 26.32 ns |
| 3 | 25.14 ns | 33.68 ns | 38.80 ns |

The transient stops at 39.10 ns, and one setting alone at 14.14 ns. At ss (record 139 UI, launch delay 410 ps) the writes are requested at 12.31 and 24.63 ns, the windows start at 8.56, 20.88 and 33.20 ns, and the transient stops at 38.62 ns.

After the run the lane checks the schedule on the waveforms, and a window that misses fails the run. The first setting's window must start at least a record after the first sent bit, counted in bits. A later setting's first compared bit must leave the pad at least a record after its write, which is the same condition as at the far end, because the bit and the write take the same delay to it. Every window but the last must leave the pad before the next write, and each write must take effect between its request and one word period and launch delay after it.

The figures of each setting are read in its own window. The far end and its termination's supply are read over the window itself. The slice's supply, the pad and rank 0 are read over the slice's side of the window, 1.2 ns a 14 dB line earlier, where the compared bits left the pad. A write that follows the window can therefore reach the pad before the window ends at the far end.

Each setting used to run as its own transient of 10.4 ns from the operating point, compared over its last 128 UI. That window started about 0.9 ns after the first PRBS7 bit reached the far end, inside the start-up ISI, and read the eye 1.5 to 2.5 % low against a rerun of 20.8 ns at ss and tt. The one transient was not possible while a code change collapsed the driver for 20 to 29 ns (doc/failures/tail_bias_code_step.md).

## Measurements

The sent bits are read from D[31:0] 10 ps before each rising edge of WCK. The first two words carry the logic's reset and are left out, and every later bit must obey the PRBS7 recurrence b[n] = b[n-6] xor b[n-7], or the run fails.

The far-end differential voltage is sampled at 40 phases a UI on the bench clock's grid over each setting's window of 128 UIs, with one guard UI on either side. Each phase is aligned on its own with the sent bits, by the lag with the fewest errors at that phase. The bits are decided and the eye height is read at the best phase, which has the fewest errors and, among those phases, the largest inner eye height against its own alignment. The eye width is taken between the zero crossings of the inner height on either side of the best phase, interpolated between phases, against the best phase's alignment. A far end that carries the bits inverted is a failure. PRBS7 repeats every 127 bits, so the alignment names the window's first bit only to a period. The lane takes the copy that left the pad nearest 1.2 ns a 14 dB line before the window (doc/failures/lane_window_bit_index_period.md).

| Figure | Meaning |
|---|---|
| errors, bits | Bit errors at the best phase of the chosen setting, and the number of bits compared there |
| eye_height_mv | Inner eye height at the best phase: the lowest sample of a 1 minus the highest sample of a 0 |
| eye_width_ui | Width of the open eye between the interpolated zero crossings of the inner height, in UI |
| energy_pj | Energy from the slice's supply over the whole word periods of the slice's side of the window and from the far-end termination's supply over those of the window, each divided by the bits sent in them |
| rank0_setup_ps | Worst time from the last D transition to WCK falling, at the slice's pins (50 % crossings). Rank 0 reads A while WCK is low. |
| rank0_hold_ps | Worst time from WCK rising to the next D transition. Rank 0 latches B at that edge. |
| supply_drift_pct | Difference of the mean current of the far-end termination's supply between the first and the last quarter of the compared window, over the first |
| total_supply_drift_pct | The same for the slice's supply, over the slice's side of the window, and the termination's supply together |
| first_sent_bit | Index of the first compared bit of the chosen setting among the sent bits, from the first word that rank 0 captured |
| pad_to_far_end_ps | Time from the zero crossing that starts the chosen setting's first compared bit at the pad to the start of its UI at the far end |
| pulse_record_ui | The pulse record that placed the windows |
| window_ns_sN, write_ns_sN | Start of setting N's window, and the time at which its write took effect (settings after the first) |
| errors_sN, eye_mv_sN, eye_width_ui_sN, pre_code_sN, main_code_sN, post_code_sN | Errors, eye height and width and codes of setting N (1 is the chosen one) |
| model_eye_mv_sN, model_eye_width_ui_sN, model_error_pct | The model's eye height and width of setting N, each at the model's own best phase, and the worst |model − transistor| / transistor × 100 of the heights of the settings run (three with wscale 1, the chosen one otherwise) |
| channel_length | The line that the lane and the model ran, as a multiple of the 14 dB line |
| cpu_s_per_bit, cpu_s | CPU seconds of the lane's transient divided by its simulated UIs, and the CPU seconds themselves |

The cell's own setup and hold times are not subtracted from the rank 0 margins. The far-end termination carries about half of the tail current and none of the switching current of the clocks and the logic. The settling check therefore uses its supply, because the slice's supply moves by several percent with the data over a quarter of the window.

A run fails (exits non-zero after printing its figures) when:

- ngspice exits non-zero, or its log holds an error, a time step too small or an aborted analysis, even with exit status 0;
- the transient ends before its stop time, which also leaves fewer bits to compare (bits falls below 127 and the row prbs7_bits fails);
- the sent bits break the PRBS7 recurrence, the far end is inverted, or WCK does not run;
- supply_drift_pct of any setting exceeds 1 %;
- a window starts less than a pulse record after its setting's data reach the far end, a window still leaves the pad at the next write, or a write is missing or outside its request's word period;
- the model printed no pulse_record_ui, or one that is not a whole number from 1 to 240;
- the eye plot cannot be written;
- a transistor eye to be compared with the model is closed.

A run of 128 bits proves no low error rate. ngspice's devices are silent in transient, so the eye carries no noise, and the error count is that of the bits simulated.

The folder transient keeps lane.sp, lane.log and the waveforms (lane.dat). Each setting's folder keeps its far end (far_end.dat with full time precision), the sent bits (sent.txt) and the eye diagram (eye.png). far_end.dat holds 10.4 ns of the far end with its time shifted so that the setting's window ends 0.3 ns before its end, where the window of a setting run alone ended, so that the eye plots and the datasheet's plots read every setting as they read one run. The lane prints the shift of each (`lane: s2/far_end.dat starts at 16.24 ns of the transient`).

## Results

The lane's figures from the last CI run are in the datasheet's tables, written by scripts/results_tables.py from the sign-off run: errors, eye height and width, energy, rank 0's margins, the launch delay, latency_ui, the chosen codes and trim code in Results, each setting's transistor and model eye in FFE settings, the doubled-wire run in Doubled wires, and cpu_s_per_bit and cpu_s in the README's Simulation cost. With every wire load doubled at ss the lane compares the chosen codes alone, and those rows are reported and gate nothing.

supply_drift_pct is not a pure settling figure. The termination's current also moves with the data by a few tenths of a percent from one 32-bit quarter to the next (3.91 to 3.95 mA over 0.64 ns windows at tt in the CI run of revision 14b2f7b, with no trend), so supply_drift_pct has read up to 0.94 % at tt in earlier runs. The slice's and the termination's supplies together (total_supply_drift_pct) move more, because the switching current of the clocks and the logic follows the data, and that figure is reported only.

### Results of the one transient

The figures below come from `signoff sim -j 1 signoff/bastap.toml lane --corner CORNER --out build/runs/final_CORNER` on revision b15f3e3 for CORNER tt and ss, transistors (the schematic netlists of the leaf cells, no layout), with the model on block simulations of the same transistors. They ran with the source-switched tail units and the make-before-break predriver. For the same revision the chosen setting was also run alone, as a transient of 10.4 ns compared over its last 128 UI, through the supply-network mode on the ideal supply (`signoff sim -j 1 signoff/bastap.toml lane_supply --corner CORNER --at supply_network=0 --out build/runs/alone2_CORNER`). The CI run of revision df6e65b ran each setting alone on the former driver and predriver.

| Setting (pre, main, post) | tt: transistors, one transient | tt: model | ss: transistors, one transient | ss: model |
|---|---|---|---|---|
| 2, 21, 9 (chosen at both corners) | 89.01 mV, 0.866 UI | 87.00 mV, 0.831 UI | 86.72 mV, 0.882 UI | 86.10 mV, 0.846 UI |
| 0, 22, 10 | 86.24 mV, 0.884 UI | 85.95 mV, 0.850 UI | 84.46 mV, 0.907 UI | 85.12 mV, 0.867 UI |
| 2, 20, 8 | 83.93 mV, 0.869 UI | 81.61 mV, 0.844 UI | 81.79 mV, 0.886 UI | 80.43 mV, 0.843 UI |
| model_error_pct | 2.76 % | | 1.67 % | |
| Chosen setting alone, 10.4 ns | 87.70 mV, 0.864 UI | | 85.83 mV, 0.880 UI | |
| Chosen setting in the CI run of df6e65b | 89.3 mV, 0.886 UI | | 88.4 mV, 0.859 UI | |

Every setting made 0 errors in 128 bits, and every row of the lane bench was met at both corners, the doubled-wire run included. On the same revision the one transient reads the chosen eye 1.5 % higher at tt and 1.0 % higher at ss than the setting run alone, and its width 0.002 UI wider at both. That is the start-up ISI that the window of the run alone still carried. The model agrees within 2.76 % at tt and 1.67 % at ss, against 2.6 to 3.4 % in the CI run of the separate transients. With every wire doubled, the chosen setting alone (one transient of 14.14 ns at tt and 13.98 ns at ss) gave 88.36 mV and 0.868 UI at tt and 85.08 mV and 0.899 UI at ss, with model_error_pct 1.93 and 0.54 %.

| Figure | tt | ss |
|---|---|---|
| Pulse record (UI) | 143 | 139 |
| Writes requested / taking effect (ns) | 12.66 / 13.20 and 25.14 / 26.00 | 12.31 / 13.45 and 24.63 / 26.25 |
| Windows (ns) | 8.72, 21.20 and 33.68 | 8.56, 20.88 and 33.20 |
| first_sent_bit (at least the record) | 180 | 175 |
| pad_to_far_end_ps | 1198 | 1204 |
| supply_drift_pct of s1, s2 and s3 | 0.004, 0.020 and 0.061 | 0.058, 0.029 and 0.039 |
| energy_pj (the chosen setting alone) | 0.337 (0.345) | 0.305 (0.313) |
| rank0_setup_ps, rank0_hold_ps | 403.2, 237.4 | 212.1, 426.1 |
| latency_ui | 29.50 | 24.21 |

The settings settle after each write: the termination's current moved by at most 0.061 % over any window. total_supply_drift_pct read 5.0 % at both corners. The slice's supply moves with the data by several percent from one quarter of the window to the next (7.2 to 8.1 mA at tt), and its side of the window now holds other data than the far end's, so that figure, which is reported only, moved from 0.9 % in earlier runs.

The same runs on revision 3ba91b7, before the make-before-break predriver (build/runs/one_CORNER and build/runs/alone_CORNER), gave the chosen eye 1.7 % higher at tt and 2.0 % higher at ss in the one transient than alone (90.59 against 89.06 mV, and 91.55 against 89.73 mV), with model_error_pct 1.35 and 3.42 %. At ff on revision f648c42, whose circuits and decks are those of 3ba91b7 (`signoff sim -j 1 signoff/bastap.toml lane --corner ff --at wscale=1 --out build/runs/one_ff`), the record was 148 UI and the three settings gave 87.70, 85.62 and 83.31 mV and 0.894, 0.877 and 0.869 UI with 0 errors, against the model's 87.70, 87.04 and 83.14 mV (model_error_pct 1.65 %), with first_sent_bit 185 and pad_to_far_end_ps 1224. ff was not run on b15f3e3. The chosen setting alone at tt on revision a0a5042, in one transient of 14.14 ns with static code sources (`signoff sim -j 1 signoff/bastap.toml lane_chosen --corner tt --out build/runs/chosen_tt`), gave the same 90.59 mV and 0.893 UI as setting 1 of the three on 3ba91b7, so the registers hold the first setting as the static sources do.

The eye of the chosen setting is left in each run as s1/eye.png, and the datasheet's Plots show the eyes that scripts/plot_datasheet.py draws from the CI run, each titled with its run and revision.

## Simulation cost

### One transient

| Run | tt | ss | ff |
|---|---|---|---|
| One transient of three settings on b15f3e3: CPU s, time points, transient iterations | 575, 26185, 86728 | 535, 25866, 79104 | |
| Chosen setting alone, 10.4 ns, on b15f3e3: CPU s, time points, transient iterations | 144, 6968, 22951 | 140, 6969, 21252 | |
| One transient of the chosen setting alone with wires doubled, on b15f3e3: CPU s | 176 (14.14 ns) | 192 (13.98 ns) | |
| One transient of three settings on 3ba91b7 (f648c42 at ff): CPU s | 482 | 466 | 600 (26588 time points, 97592 iterations) |
| CI run of df6e65b, three settings alone: cpu_s | 489 | 487 | 541 |

The one transient runs 39.10 ns at tt against 31.2 ns for three settings alone, because each later window follows its write by the write's delays and a whole pulse record. It takes about a fifth more Newton iterations than three runs alone (86728 against 3 × 22951 at tt, which also start from three operating points of about a thousand iterations each). At ss the operating point with rshunt=1e9 fails and the retry with rshunt=1e8 starts the transient, as it did for setting 3 before. The CPU seconds of identical counters vary with the machine's load: an earlier run of the same deck at tt, with the same counters, took 624 CPU s on a busier machine. The transient runs on one core, so a corner's lane now takes 8 to 10 minutes of wall-clock time against about 3 for three settings side by side.

Device evaluation takes most of a lane's CPU time, at 11 to 14 µs a device for every Newton iteration, because ngspice has no bypass for the OSDI devices. The cost of a setting is therefore its number of time points, accepted and rejected, times the Newton iterations at each. benches/lane.py prints ngspice's own counters for every setting, for example `lane: s1 took 413 s, 6970 time points (0 rejected), 26208 transient iterations` at ff. The CPU seconds of one deck vary by up to 15 % from run to run on the same machine (rows 1 to 3 of the benchmark below have identical counters and took 213 to 239 s), so compare the counters first.

The deck keeps the 1.5 ps maximum step and the start from the operating point, and it does two things for speed:

- It sets `xtrtol=7` in its control block. ngspice lowers trtol from 7 to 1 for the whole circuit when a deck holds XSPICE devices, here the word source's bridges and d_cosim, and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). A trtol in .options has no effect, because ngspice overrides it. At trtol 1 the truncation error test rejected 1083 of the 8863 time points of a 10.4 ns setting at ff (558 at tt and 265 at ss) and cut the step below 1.5 ps around most clock edges. None of those time points had failed to converge, since raising itl4 to 30 changed nothing. With xtrtol=7 the log says "Override trtol to 7 for xspice 'A' devices", no time point is rejected and the 1.5 ps limit sets every step.
- It loosens the Newton tolerances to reltol=5e-3, vntol=0.1 mV and abstol=1 nA once the transient has started, which lets more time points converge in two iterations. The operating point keeps reltol=3e-3 and vntol=1e-5, and the deck pauses at 1 ps to change them (`stop when time > 1e-12`, `option`, `resume`). With the looser tolerances from the start, the operating point of setting 2 failed at ss, and the retry with rshunt=1e8 started the dividers in another state (WCK 255 ps away from the run before, the far end up to 141 mV). ngspice reports the pause with a doAnalyses line, which can repeat a message left from the operating point, and "run simulation interrupted". benches/lane.py accepts exactly one such pause, and any other doAnalyses line still fails the run.

### Whole lane

This section and the benchmarks below were measured while each setting ran as its own transient of 10.4 ns, with the deck's solver settings that the one transient keeps.

The table compares the lane runs of the CI run of revision 14b2f7b (before) with the deck as it is now, both from `signoff sim signoff/bastap.toml lane --corner CORNER --at wscale=1 --out FOLDER` on transistors. The counters are those of setting 1. The differences compare each setting's far-end differential voltage and WCK crossings with the same setting of the run before, from 1 ns to the end of the run.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| cpu_s_per_bit | 1.69 | 1.33 | 1.62 | 1.51 | 1.99 | 1.57 |
| CPU s of the ngspice runs (cpu_s) | 1322 | 1035 | 1264 | 1174 | 1553 | 1221 |
| Time points of setting 1 (rejected) | 7871 (558) | 6968 (0) | 7376 (265) | 6968 (0) | 8863 (1083) | 6970 (0) |
| Transient iterations of setting 1 | 28514 | 24038 | 25216 | 22654 | 33610 | 26208 |
| Iterations of setting 1 with the operating point | 29522 | 25046 | 26628 | 24066 | 34768 | 27366 |
| errors, bits | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 | 0 of 128 |
| eye_height_mv | 91.23 | 91.24 | 87.44 | 87.47 | 89.19 | 89.17 |
| eye_width_ui | 0.888 | 0.888 | 0.890 | 0.890 | 0.895 | 0.895 |
| energy_pj | 0.294 | 0.294 | 0.266 | 0.266 | 0.325 | 0.325 |
| eye_mv_s2 / s3 | 88.9 / 86.5 | 88.8 / 86.6 | 87.4 / 82.3 | 87.4 / 82.3 | 87.4 / 84.6 | 87.1 / 84.6 |
| model_error_pct | 4.1 | 4.1 | 4.7 | 4.7 | 3.6 | 3.9 |
| supply_drift_pct s1 / s2 / s3 | 0.89 / 0.92 / 0.82 | 0.91 / 0.94 / 0.84 | 0.43 / 0.47 / 0.87 | 0.46 / 0.49 / 0.88 | 0.69 / 0.72 / 0.64 | 0.71 / 0.74 / 0.66 |
| Far-end difference s1 / s2 / s3 (mV) |  | 0.30 / 0.29 / 0.26 |  | 0.20 / 0.19 / 0.16 |  | 0.72 / 0.69 / 0.64 |
| WCK crossing shift s1 / s2 / s3 (ps) |  | 0.06 / 0.05 / 0.05 |  | 0.04 / 0.05 / 0.03 |  | 0.20 / 0.23 / 0.20 |

The errors, eyes, energy and model comparison hold at every corner, and rank0_setup_ps and rank0_hold_ps moved by at most 1.3 ps (ff setup, 535.4 to 536.7 ps). supply_drift_pct rose by at most 0.03 (0.92 to 0.94 % for setting 2 at tt, against the limit of 1 %). At ss the first operating point of setting 3 fails in both decks, so that setting starts from the retry with rshunt=1e8 in both.

### Benchmark of the solver settings

Each row below is a benchmark, not a timed test. It ran the deck s1/lane.sp that `benches/lane.py --codes 1,22,9 --stop 5 --probe v(xdut.ck) --probe v(xdut.c2)` writes, under the environment that signoff gives the lane at the corner (header.spice and cells.spice of a `signoff sim signoff/bastap.toml lane --corner CORNER --at wscale=1` run folder), changed as the second column says and run alone in its folder with `ngspice -b lane.sp`. Row 1 (and rows 22 and 25 at tt and ss) is the deck before these changes, with trtol lowered to 1 by ngspice, reltol=3e-3, vntol=1e-5 and abstol at its default of 1 pA. Every other row is a change to that deck at the same corner. The errors compare each run with the first row of its corner from 1 to 5 ns, as the largest difference of the far-end differential voltage and the largest shift of the 50 % crossings of WCK, C2 and CK. A change is kept only within 1 mV and 0.5 ps of it. In these runs the tolerances of a row also apply to its operating point.

| Row | Change to the deck (ff unless named) | Time points | Rejected | Transient iterations | Iterations with the operating point | CPU s | CPU s a UI | Far end (mV) | WCK / C2 / CK (ps) | Kept |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | None (the deck before these changes) | 4168 | 466 | 15691 | 16849 | 213 | 1.70 | | | reference |
| 2 | trtol=20 in .options | 4168 | 466 | 15691 | 16849 | 219 | 1.75 | 0 | 0 / 0 / 0 | no, ngspice still lowers it to 1 |
| 3 | itl4=30 | 4168 | 466 | 15691 | 16849 | 239 | 1.91 | 0 | 0 / 0 / 0 | no, no time point failed to converge in 10 iterations |
| 4 | method=gear | 5068 | 768 | 18902 | 20060 | 268 | 2.14 | 2.96 | 0.77 / 0.36 / 0.17 | no, error |
| 5 | set xtrtol=7 | 3355 | 0 | 13187 | 14345 | 208 | 1.66 | 0.63 | 0.20 / 0.13 / 0.07 | yes |
| 6 | xtrtol=7, 1.75 ps step | 2878 | 0 | 11710 | 12868 | 178 | 1.42 | 1.18 | 0.44 / 0.26 / 0.11 | no, error |
| 7 | xtrtol=7, 2 ps step | 2525 | 1 | 10736 | 11894 | 170 | 1.36 | 1.93 | 0.65 / 0.35 / 0.17 | no, error |
| 8 | xtrtol=7, reltol=5e-3 | 3355 | 0 | 12925 | 13873 | 201 | 1.61 | 0.65 | 0.20 / 0.12 / 0.07 | in row 12 |
| 9 | xtrtol=7, abstol=1e-9 | 3355 | 0 | 13037 | 14195 | 198 | 1.58 | 0.64 | 0.20 / 0.13 / 0.07 | in row 12 |
| 10 | xtrtol=7, vntol=1e-4 | 3355 | 0 | 12898 | 13806 | 194 | 1.55 | 0.64 | 0.20 / 0.13 / 0.07 | in row 12 |
| 11 | xtrtol=7, gmin at its default of 1e-12 | 3355 | 0 | 13187 | 14460 | 195 | 1.56 | 0.63 | 0.20 / 0.13 / 0.07 | no, no change in the transient |
| 12 | xtrtol=7, reltol=5e-3, vntol=1e-4, abstol=1e-9 | 3355 | 0 | 12466 | 13530 | 186 | 1.49 | 0.65 | 0.20 / 0.13 / 0.07 | yes, after the operating point (the deck now) |
| 13 | Row 12 with xmu=0.4 | 3354 | 0 | 12681 | 13745 | 179 | 1.43 | 7.35 | 1.39 / 0.61 / 0.34 | no, error |
| 14 | Row 12 with gminsteps=0 (source stepping) | 3355 | 0 | 12466 | 12666 | 181 | 1.45 | 0.65 | 0.20 / 0.13 / 0.07 | no, the operating point fails at tt |
| 15 | Row 12 with a 1.6 ps step | 3145 | 0 | 11863 | 12927 | 194 | 1.55 | 0.81 | 0.27 / 0.16 / 0.08 | no, too close to 1 mV |
| 16 | Row 12 with chgtol=1e-15 and a 2 ps step | 2522 | 0 | 10122 | 11186 | 172 | 1.38 | 1.95 | 0.65 / 0.34 / 0.12 | no, error |
| 17 | Row 16 with xtrtol=3 | 2594 | 49 | 10341 | 11405 | 176 | 1.41 | 1.85 | 0.66 / 0.35 / 0.18 | no, error |
| 18 | xtrtol=7, chgtol=1e-16 or 1e-17 and a 3 ps step | | | | | | | | | no, time step too small at 0.10 ns and 3.36 ns |
| 19 | xtrtol=7, reltol=1e-2, vntol=1e-3, abstol=1e-9 | 3355 | 0 | 11710 | 13045 | 208 | 1.66 | 0.63 | 0.12 / 0.11 / 0.07 | no, see below |
| 20 | xtrtol=7, reltol=1e-2, vntol=1e-4, abstol=1e-9 | 3355 | 0 | 12051 | 12929 | 185 | 1.48 | 0.63 | 0.16 / 0.10 / 0.07 | no, as row 19 |
| 21 | xtrtol=7, reltol=2e-2, vntol=1e-4, abstol=1e-9 | 3355 | 0 | 11562 | 12719 | 204 | 1.63 | 0.66 | 0.14 / 0.10 / 0.07 | no, as row 19 |
| 22 | tt: none (the deck before these changes) | 3658 | 188 | 13184 | 14192 | 198 | 1.59 | | | reference at tt |
| 23 | tt: row 12 | 3353 | 0 | 11411 | 12310 | 150 | 1.20 | 0.23 | 0.05 / 0.04 / 0.04 | yes, as row 12 |
| 24 | tt: row 20 | 3353 | 0 | 11099 | 11948 | 145 | 1.16 | 0.23 | 0.04 / 0.04 / 0.04 | no, as row 19 |
| 25 | ss: none (the deck before these changes) | 3582 | 150 | 12074 | 13486 | 181 | 1.45 | | | reference at ss |
| 26 | ss: row 14 | 3353 | 0 | 10798 | 11256 | 164 | 1.31 | 0.20 | 0.04 / 0.04 / 0.03 | no, as row 14 |

Rows 19 to 21 loosen the Newton tolerances further. Row 19 was also run on the whole lane at ff and tt, with its tolerances from the start. It took 6 % fewer iterations than the deck now (24595 against 26208 at ff) and moved the far end by at most 0.74 mV and WCK by at most 0.19 ps, but supply_drift_pct of setting 2 at tt rose from 0.92 to 0.96 % against its limit of 1 %, so the reltol of 1e-2 was not kept.

The operating point takes about a thousand Newton iterations, 4 % of a setting. The table gives the iterations of the operating point alone (`--stop 0.003`, with the tolerances of row 12) for other start options. None of them is kept, because the source stepping that is quick at ff fails at tt.

| Start options added to rshunt=1e9 gmin=1e-10 | ff | tt | ss |
|---|---|---|---|
| None (dynamic gmin stepping, as in the deck) | 1095 | 931 | 1534 (gmin stepping fails, source stepping converges) |
| noopiter | 1091 | | |
| gminsteps=0 (source stepping alone) | 200, within 6 µV of the operating point above | fails after 193 | 458 (row 26) |
| gminsteps=10, 4 or 2 | | fails after 195 | |
| gminfactor=100 | 925 | 1093 | 1782 |
| gminsteps=0 with row 19's tolerances | fails after 365 | | |

The rshunt and the saved vectors were not measured on their own.

### What is left

In the CI run of revision f0c86e0 the same deck, with the same counters (6968 to 6970 time points, none rejected, and the iterations of the table), cost 1.27, 1.31 and 1.42 CPU s a simulated UI at tt, ss and ff, and 1.25 at ss with doubled wires. The CPU seconds of identical counters vary by about 15 % with the load of the machine, so the figure at ff lies between 1.42 and 1.57 and its margin to the limit of 1.5 is inside that spread. The figures of the runs below were taken while other simulations shared the machine.

At tt the lane now costs 1.33 CPU s a simulated UI, within the limit of 1.5 but not the aim of 1. At ss it costs 1.51. There the first operating point of setting 3 fails as before, and the `resume` of the deck then ran the failed operating point a second time (7714 iterations lost before the retry, against 3738 before), about 0.08 CPU s a UI. The deck now sets `strict_errorhandling`, so that ngspice exits at the first failed operating point and the bench goes straight to its next start options. On the failing deck of setting 3 at ss (build/speed/full_ss4, rshunt=1e9) ngspice then stopped after 51 CPU s with exit status 1 and the same "operating point could not be simulated" error that the retry looks for, and a 0.2 ns run of the passing deck with the setting finished normally, its pause included. At ff the lane costs 1.57, still above the limit, although setting 1 takes 21 % fewer Newton iterations (27366 against 34768, the operating point included). A larger step would cut the time points, but 1.6 ps already moves the far end by 0.81 mV over 5 ns (row 15) and 1.75 ps by 1.18 mV (row 6), and the whole 10.4 ns run adds about 0.1 mV to the 5 ns figure. With every step at 1.5 ps, Newton takes 3.8 iterations a time point at ff against 3.4 at tt and 3.3 at ss, because the faster edges at ff move the nodes further in each step. The rest of the cut at ff would have to come from fewer devices (the 100 devices of rank 3, the 180 of ffe_delay and the 120 of clkgen are the largest groups after the 672 of ranks 0 to 2), which changes the circuit and was not tried.

### Earlier benchmark of the device count

The table below is an earlier benchmark over the first 5 ns at tt, on the revision before the device count was cut (with its old top level), each row adding levers to the one above. It was run with `benches/lane.py --codes 2,20,8 --stop 5 --probe v(xdut.ck) --probe v(xdut.c2)` and the environment that signoff gives the lane at tt, and it is not a timed test.

| Deck | Devices | Accepted time points | Newton iterations | CPU s | CPU s a UI |
|---|---|---|---|---|---|
| Before: 8, 4 and 2 repeated driver units, PULSE clock, default tolerances, 1 ps step, word source through 64 extracted kit cells | 2612 | 5942 | 21495 | 717 | 5.73 |
| One driver unit a tap with units passed down as m, B-source clock, reltol=3e-3 and vntol=1e-5, 1.5 ps step, word source through 1.5 kΩ, started from zero | 1889 | 3417 | 12526 | 273 | 2.18 |
| The same, started from the driver's operating point | 1889 | 3519 | 13163 | 293 | 2.35 |
| mux2_latch in rank 0 | 1473 | 3443 | 12876 | 216 | 1.73 |
| mux2_latch in ranks 0 to 2 | 1161 | 3598 | 14062 | 211 | 1.69 |

Against the first row, the second row moved the far-end differential voltage by at most 0.26 mV from 1 to 5 ns, the 6 WCK crossings by at most 0.23 ps, the 100 CK crossings by at most 0.08 ps and the 50 C2 crossings by at most 0.14 ps. The third row starts the driver's bias from an operating point, which is meant to change the far end. The last two rows change the design, so that a word leaves the serializer earlier, and their waveforms were not compared with the first row. The serializer bench checks their word order at tt, ss and ff (see the serializer page). An abstol of 1 nA on top of the third row gave 2.45 CPU s a UI and was not kept then. Row 9 of the solver benchmark shows that it saves 1 % of the Newton iterations, which the CPU seconds of single runs cannot resolve. The first 5 ns are mostly start-up. With the top level that carries the duty detector and the seven-bit trim (1220 devices), cpu_s_per_bit is the sum over the three settings divided by their 780 simulated UIs.

## A longer line

To check another board line on transistors, set BASTAP_CHANNEL_LENGTH for the lane bench as you would for the model. `make lane_long_line` runs the channel bench's deck on a line 1.25 times as long as the 14 dB line with plain ngspice, then the lane bench at tt with wires at 1 on that line:

```
BASTAP_CHANNEL_LENGTH=1.25 signoff sim signoff/bastap.toml lane --corner tt --at wscale=1 --out build/lane_long_line/signoff
```

It prints the line's loss, the lane's progress and its figures, and it ends with the lane bench's own exit status. signoff sim itself exits 1 on a good run here, because the project's doubled-wire row (model_agreement_wires_doubled) has no figure at wscale 1. signoff names the bench's exit in its output when it is not 0, and the target fails when the bench left no figures.

With the settings in one transient, `make lane_long_line` on revision f648c42 (transistors, model on block simulations) placed the windows at 9.48, 22.48 and 35.48 ns with the model's record of 154 UI and stopped at 40.90 ns. The three settings (3, 20, 9 chosen, then 0, 22, 10 and 2, 20, 8) gave 60.62, 54.69 and 52.41 mV and 0.843, 0.885 and 0.845 UI with 0 errors, against the model's 59.90, 55.89 and 52.22 mV (model_error_pct 2.19 %). pad_to_far_end_ps read 1523, first_sent_bit 191, and the transient took 559 CPU s (27389 time points, 90743 transient iterations).

The figures below come from one run of `make lane_long_line` on revision ac73ed9 (run folder build/lane_long_line/signoff/spec/lane/tt_wscale_1.0). The lane's figures are transistors (the schematic netlists of the leaf cells, no layout). The model's figures come from the real-number model with its parameters from the transistor block decks of the same run, and the losses from the channel model.

| Figure | Line 1.25 times as long, tt |
|---|---|
| Loss at 12.5 GHz between 50 Ω ports, and into the far end's 150 fF | 17.58 dB, 17.91 dB |
| Delay at 6.25 GHz | 1.50 ns |
| Codes that the model chose (pre, main, post) | 3, 20, 9 |
| trim_code (locks with SWAP clear and set) | 67 (67 and 67) |
| Bits compared and errors | 128 bits and 0 errors at each of the three settings |
| model_error_pct | 5.6 |
| energy_pj | 0.302 |
| supply_drift_pct of s1, s2 and s3 | 0.29, 0.31 and 0.28 |
| Bits in the model's eye | 219 |
| CPU s | 128 for the model's block decks, 2.2 for the model and 609 for the three lane settings of 10.7 ns |

| Setting (pre, main, post) | Transistors, eye height at the best phase and width | Model, eye height at the best phase and width | Model against the transistors (height) |
|---|---|---|---|
| 3, 20, 9 (chosen) | 58.69 mV, 0.837 UI | 60.25 mV, 0.842 UI | +2.7 % |
| 0, 22, 10 | 53.09 mV, 0.877 UI | 56.07 mV, 0.892 UI | +5.6 % |
| 2, 20, 8 | 51.25 mV, 0.836 UI | 52.43 mV, 0.842 UI | +2.3 % |

The model's codes also give the largest of the three eyes on transistors. The model reads every eye height 2.3 to 5.6 % high, against 0.6 to 3.4 % on the 14 dB line at tt (Real-number model, Agreement with the transistor lane), and its widths lie within 0.015 UI of the transistors'. Three settings of 128 bits prove no low error rate. Only tt with wires at 1 was run on this line, and the specification's rows hold the 14 dB line, so none of them is judged here.

Each setting took 7171 time points (none rejected) and 23048 to 23060 transient iterations, against 6968 time points and 24038 iterations for the 10.4 ns of the 14 dB line at tt (Simulation cost, Whole lane), so the longer line costs no more for each simulated UI. The run shared the machine with other simulations, and the three settings of the 14 dB line took between 763 and 1006 CPU s at tt, ss and ff in earlier CI runs, so compare the counters rather than the 609 CPU s.

## Supply network

Every other lane deck feeds the slice from an ideal source. `benches/lane.py --supply-network` runs the lane with the slice behind a lumped model of its package and its share of the on-die power grid, with the slice's own decoupling between its rails (Design review, Review of the standing specification, U7). The model chooses the codes and the logic finds the trim code as for `--lane`, and then the chosen setting alone runs one transient of the lane's length. signoff runs it as the bench lane_supply at ss only, where the specification sets the far-end eye, and two rows of the project's own hold it there: lane_supply_errors (no errors) and lane_supply_eye_height (at least 35 mV). You can run it with:

```
signoff sim signoff/bastap.toml lane_supply --corner ss --out build/runs/supply_ss
```

With `--at supply_network=0` the same mode runs the same model, codes and trim on the board's ideal supply. Its deck is then exactly the lane's own deck, with v(vdd) saved besides. Any value other than 0 or 1 stops the bench before the model runs.

### The network

Each rail runs from the board's ideal supply through a flip-chip bump and the package to the die, and then through the slice's share of the grid to the die's nodes VDD_die and VSS_die, where the slice and its decoupling sit. VSS takes the same values as VDD, and node 0 is the board's ground.

| Element | Value | Reason |
|---|---|---|
| Package resistance, each rail (Rpackage_vdd, Rpackage_vss) | 20 mΩ | One flip-chip bump of about 10 mΩ and its share of the package trace of an accelerator board's package |
| Package inductance, each rail (Lpackage_vdd, Lpackage_vss) | 100 pH | One bump of about 25 pH and the slice's share of the package vias and planes down to the board's ball |
| Grid resistance, each rail (Rgrid_vdd, Rgrid_vss) | 0.5 Ω | The slice's share of the on-die grid from its bumps down to M1, which drops 3.5 mV a rail at the slice's mean current of 7 mA |
| On-die decoupling (Cdecap) | 20 pF | 6,000 of the kit's DECAPx10_ASAP7_75t_L cells of 3.32 fF each at ss, 1,930 µm² (0.32 µm² a cell), about a 44 µm square beside the slice |
| ESR of the decoupling (Rdecap) | 0.1 Ω | The cells' own 0.058 Ω (345 Ω a cell at ss) and the rails of the array |

The cell's capacitance and resistance come from an AC run of its two devices at ss (0.665 V, 125 °C) from 0.5 to 5 GHz with the kit's model card, a scratch deck that is not kept. The loop of 200 pH and 20 pF resonates near 2.5 GHz with a characteristic impedance of 3.2 Ω, and the 1.14 Ω of the loop's resistance damps it. An FFT of the die supply over the compared window of the run below peaks between 2.3 and 2.7 GHz. The package's own capacitors, the board's planes and the currents of neighbouring slices and of the logic are not in the model.

The parts of the deck around the slice are referenced as follows.

| Part | Reference | Reason |
|---|---|---|
| The slice's VDD and VSS pins | VDD_die and VSS_die | The slice draws its current through the network |
| Static code, trim and SWAP lines, and DCC_UP's 1 fF load | VSS_die, with a 1 at the corner's VDD above it | They come from the logic's registers on the same die, whose ground is the slice's |
| IREF (50 µA) | Drawn from VDD_die | An on-die reference current |
| Word source and its logic supply (vddl) | The board (node 0), on its ideal supply | The bridges of benches/word_source.sp drive their outputs against node 0, so the whole word source stays there. The word's levels therefore do not follow the die's ground, and rank 0's setup moved by 0.7 ps behind the network (see below). |
| Bench clock, 50 Ω a side | The board (node 0) | The reference clock comes from the board, so the die's ground bounce reaches the clock buffer as a common-mode move |
| Channel and far-end receiver (Vrx, 150 fF a side) | The board, on its ideal supply | The receiver is the board's, as in the lane |

### What the ripple costs

The bench now runs the chosen setting alone on the lane's schedule (Settings in one transient), with its window one pulse record after the first sent bit reaches the far end, and reads the die supply over the slice's side of that window. On revision 4b67231 it gave 0 errors in 128 bits, an eye of 87.27 mV and 0.863 UI, a die supply ripple of 20.2 mV with its lowest at 644.8 mV, and a ground bounce of 12.7 mV at ss, in a transient of 13.98 ns that took 185 CPU s (`signoff sim signoff/bastap.toml lane_supply --corner ss --out build/runs/supply_sched_ss`, transistors). The figures below came from the former mode, a transient of 10.4 ns compared over its last 128 UI, and the CI run gives the present ones (README, Results).

The table compares the chosen setting behind the network with the same setting on the ideal supply. Both come from transistors (the schematic netlists of the leaf cells with junction areas, no layout), at ss on revision 822aa70, with `signoff sim signoff/bastap.toml lane_supply --corner ss --out build/runs/supply_ss` and the same command with `--at supply_network=0 --out build/runs/ideal_ss`. The model chose pre 2, main 21, post 9 in both runs, and the logic trimmed to code 70.

| Figure | Ideal supply | Behind the package and grid |
|---|---|---|
| Errors and bits compared | 0 of 128 | 0 of 128 |
| Eye height at the best phase (eye_height_mv) | 88.39 mV | 87.54 mV |
| Eye width (eye_width_ui) | 0.859 UI | 0.843 UI |
| Best sampling phase | 0.50 UI | 0.55 UI |
| Die supply ripple, VDD_die − VSS_die peak to peak (die_supply_ripple_mv) | 0 | 16.1 mV |
| Die supply, lowest and mean (die_supply_lowest_mv, die_supply_mean_mv) | 665.0 mV, 665.0 mV | 647.3 mV, 655.6 mV |
| Die ground against the board's, peak to peak (die_ground_bounce_mv) | 0 | 29.9 mV |
| Supply current from the board over the compared window | 4.69 to 11.20 mA, edges up to 0.48 mA/ps | 4.40 to 9.21 mA, edges up to 0.16 mA/ps |
| energy_pj | 0.2917 | 0.2893 |
| Rank 0 setup and hold | 213.3 ps, 425.6 ps | 212.7 ps, 425.9 ps |

The ripple costs 0.85 mV (1.0 %) of eye height and 0.016 UI (0.63 ps) of eye width. The mean die supply sits 9.4 mV below the board's. VDD_die drops 3.7 mV with the slice's 7.06 mA through the 0.52 Ω of its package and grid, and VSS_die rises 5.7 mV, because the VSS path also returns the 3.89 mA that the far-end termination gives the tail. The ripple then takes the die supply down to 647.3 mV, 2.7 % below the corner's 0.665 V. The supply current behind the network is the package's current, whose fastest edges the decoupling takes. The energy is 0.8 % lower because the slice runs at the lower die supply. ngspice's devices are silent in transient, so neither eye carries noise, and 128 bits prove no low error rate.

The eye width is where the supply's coupling into the clock path shows, since ckbuf, dcc_trim and ck_delay carry each clock edge on the die's rails while the clock itself arrives against the board's ground. The clock path's edges were not probed on their own in these runs.

The stress runs below take a quarter of the decoupling, four times the package inductance (a slice that shares its bumps with its neighbours), both, or no decoupling. Each is one run of `signoff sim signoff/bastap.toml lane_supply --corner ss` on a scratch copy of revision 822aa70 with the constants of benches/lane.py that the first column names changed, on transistors as above, and none is kept as a bench.

| Change from the network above | Loop resonance and Q, from the network's elements | Eye height | Eye width | Die supply ripple, lowest | Die ground bounce |
|---|---|---|---|---|---|
| None | 2.5 GHz, 2.8 | 87.54 mV | 0.843 UI | 16.1 mV, 647.3 mV | 29.9 mV |
| Decoupling 5 pF | 5.0 GHz, 5.5 | 85.98 mV | 0.815 UI | 27.0 mV, 643.6 mV | 32.2 mV |
| Package 400 pH a rail | 1.3 GHz, 5.5 | 88.86 mV | 0.856 UI | 21.6 mV, 645.2 mV | 58.8 mV |
| Package 400 pH a rail and decoupling 5 pF | 2.5 GHz, 11 | 77.93 mV | 0.748 UI | 61.6 mV, 622.8 mV | 69.8 mV |
| Decoupling 1 fF, in effect none | | 87.70 mV | 0.843 UI | 52.0 mV, 622.5 mV | 22.7 mV |

Every stress run kept 0 errors in 128 bits, the model's codes (2, 21, 9) and trim code 70, and an eye well above 35 mV. The eye follows the Q of the package's resonance with the decoupling more than the ripple's size. Without decoupling the die supply carries 52 mV of short spikes at the current's edges and the eye is that of the 20 pF network, while 5 pF behind 400 pH rings at 2.5 GHz with a Q of 11 and costs 10.5 mV and 0.11 UI (4.4 ps) against the ideal supply. The eye of 88.86 mV behind 400 pH lies 0.47 mV above the ideal supply's, which is within what the 128 bits of one pattern can resolve. In the runs with 5 pF or 1 fF the first operating point failed and the bench's retry with rshunt=1e8 started the lane. The network and the ideal supply, each run once more on a scratch copy with rshunt=1e8 alone, gave the same figures to the digits shown above, so the start options do not enter the comparison. Each transient took 157 to 188 CPU s.

### Cost

| Part of the bench | CPU s, behind the network | CPU s, ideal supply |
|---|---|---|
| The model's block decks | 88 | 86 |
| The model | 2.1 | 2.0 |
| The lane's transient, 10.4 ns (time points, transient iterations) | 162 (6970, 21069) | 186 (6969, 21014) |
| The whole bench, user time of `/usr/bin/time` around signoff sim | 254 | 275 |

The network adds eight elements and no device, and it leaves the time points and iterations of the transient within 0.3 % of the ideal supply's, so the CPU seconds differ only with the machine's load. In CI the bench adds one run at ss, 4 to 5 CPU minutes.

## Tests

tests/test_lane.py checks the lane's measurements on synthetic waveforms with known answers: the eye, injected errors, energy from known currents, rank 0 margins from a known launch, a supply current that ramps by 0.4 % and by ±5 % over the run, a transient that ends 2 ns early, a sent stream with one wrong bit, close time points in far_end.dat, eye plots that cannot be written, the top's pins (seven-bit and six-bit trim, unknown and missing pins), the deck's start from its operating point, the deck's xtrtol and its pause to loosen the tolerances after the operating point, ngspice's counters read from a log (a missing or garbled counter fails), the B-source clock's crossings and edges, the model comparison in both orders with each setting's eye widths, and the line length. The length tests take it from BASTAP_CHANNEL_LENGTH as the model does, refuse an empty, garbled, zero, negative, infinite or too long value before the model runs, check that a deck at 1.25 or 0.8 differs from the default deck only in its title and its channel instance, that the run lengthens by the added delay, and that a model on another line fails the run. The one-transient tests check the schedule against its bounds and a case worked by hand, the request sources of a deck with two writes (their times and levels, the marker, the register's delay), the code registers in ngspice (a request between WCK edges takes effect one launch delay after the next rising edge, with its 20 ps edge), the write times read from the marker, and a synthetic transient of three settings whose far end lags the pad by 1.2 ns, with swings in both orders, in which each setting's eye, energy, latency and pad-to-far-end delay come from its own window. A window less than a record after its first sent bit or its write, a window that still leaves the pad at the next write, a missing or late write, a transient that stops early and a missing or garbled pulse record each fail. A stand-in ngspice on PATH checks that an aborted run that exits 0 fails, that a log with the deck's one pause passes, that a second pause or an abort after it fails, and that a run past its CPU limit or a missing ngspice fails. tests/test_make_lane.py checks that the lane's cost line matches the pattern that `make lane` greps, and runs `make lane` with a stand-in for signoff sim that writes a command log line by line, and checks that the progress, signoff's summary, the eyes and the CPU lines come out in that order, that signoff's exit status is the target's, and that a run that stops before its run folder exists fails without waiting. tests/test_measure.py checks the measurement library, among others a peaked eye whose centre sits at phase 34 of 40 and eye edges that fall between phases.

tests/test_lane_supply.py checks the supply network. The die supply's ripple, lowest and mean value are read from rails of known amplitude in opposite phase (a ripple of 30 mV from 10 and 5 mV), from a dip outside the window that must not count, from a dip and a peak in either order, and from a ground that rises under a steady supply. Empty, short, garbled and backwards waveforms and a window outside them fail. The deck tests check that the package, grid and decoupling appear in the variant alone with their values and nodes, that the deck on the ideal supply is the lane's own deck, that the slice's rails, the static codes and IREF move onto the die while the clock, the word source, the channel and the receiver stay on the board, and that a static source that is not referenced to node 0 is refused. Stand-ins for the model and ngspice check that the mode runs the model's codes and trim behind the network or on the ideal supply as supply_network says, and prints the die supply's figures, that a bad supply_network stops it before the model runs, and that a missing die rail fails.
