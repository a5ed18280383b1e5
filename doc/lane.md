# Lane bench

The lane bench carries a PRBS7 word stream through the whole slice, the pad and the channel, and compares the bits at the far end with those sent. Every block of the data path is transistors: the leaf cells come from their xschem schematics and the levels above them from spice/. The bench is benches/lane.py. signoff runs it once for each corner as two command benches: `lane` (`benches/lane.py --lane`) and `model` (`benches/lane.py --model`).

## Modes

| Command | What it runs | Figures |
|---|---|---|
| `benches/lane.py --lane` | The real-number model (benches/model_bench.py) chooses the tap codes, then the transistor lane runs at the chosen codes and at two other settings | The transistor figures of the chosen setting, each setting's transistor and model eye, and model_error_pct |
| `benches/lane.py --model` | The model alone | The model's own figures, which signoff reads as model.NAME |
| `benches/lane.py --codes PRE,MAIN,POST` | The transistor lane at the given codes, without the model (repeat the option for more settings) | The transistor figures of the first setting and each setting's eye |

`--lane` fails with a message when benches/model_bench.py is missing. With wscale other than 1 (the doubled-wire study, whose rows read no model comparison) it runs the chosen codes alone. The two settings beside the chosen one are pre 0, main 22, post 10 (well away from the optimum) and the first cut, pre 2, main 20, post 8. If the model chooses one of these, pre 1, main 19, post 6 takes its place. You can run the lane at one corner with:

```
signoff sim signoff/bastap.toml lane --corner ss --at wscale=1 --out build/lane/ss
```

Without `--at wscale=1`, signoff also runs the doubled-wire variant. Every lane command works in $SIGNOFF_DIR and needs the corner from signoff. `--stop NS` stops every transient early and skips the measurements, and `--probe VECTOR` saves more vectors, which is how the speed comparisons below were run.

## Deck

benches/lane.py writes one folder for each setting (s1, s2, s3) in the run folder, each with its own lane.sp, and up to three settings run at once, each in one ngspice with one thread.

| Part | In the deck |
|---|---|
| Clock | CKP and CKN from 0 to VDD per side, 12.5 GHz, 10 ps edges (20 to 80 %), each through 50 Ω. Each side is a B-source trapezoid, which has the edges of a PULSE without its breakpoints. |
| Word | The logic (word_source_top in build/word_source/prbs7_word.vvp) in Icarus through d_cosim, clocked by the transistor WCK and launched 80, 150 or 300 ps after WCK at ff, tt or ss. Each bit leaves a bridge with 15 ps edges through 1.5 kΩ·rscale, which stands in for the logic's output flip-flop and buffer. WCK is loaded by one BUFx2 kit cell and 4 fF·wscale for the logic's clock tree. |
| Slice | spice/bastap.sp, connected pin by pin by the names on its .subckt line. TRIM is at mid code (the MSB set), SWAP is low, DCC_UP is loaded by 1 fF as a logic input, and IREF is 50 µA. A pin that the bench does not know fails the run. |
| Channel | spice/channel.sp, 14.0 dB at 12.5 GHz between 50 Ω ports |
| Far end | 50 Ω to a receiver supply at VDD and 150 fF per side |

The transient starts from the operating point of the whole lane, with the tap codes, the static data of the first word and the clock sources at time zero, so the driver's bias line (10 kΩ and 200 fF), its tails and the channel with its T lines start settled. The dynamic nodes of the dividers and flip-flops have no DC path, so `.options rshunt=1e9` puts 1 GΩ from every node to ground (0.7 nA at VDD), and `gmin=1e-10` helps the StrongARM's latch through gmin stepping. If the operating point still fails, the run is repeated with rshunt=1e8 (7 nA at VDD), and the first log is kept as lane_start1.log. Nothing is cached between runs.

A start from zero (uic) was tried first, with the driver's and the channel's node voltages set from separate operating-point and settling runs of the driver. It left VB 23 mV high within the first 50 ps, because the devices' internal nodes started at zero while their pins did not, and VB then took about 3 ns a time constant to return (doc/failures/lane_start_from_zero.md).

The word source has its own check, `signoff sim signoff/bastap.toml word_source_check --corner tt`, which clocks it with a kit inverter and compares 256 bits with PRBS7. With the bridge and 1.5 kΩ it gave 0 errors and a launch delay of 167 ps to the 50 % crossing at tt in 6 CPU seconds, where the 64 kit cells gave 178 ps in 193 CPU seconds.

The transient runs 10.4 ns with a 1.5 ps maximum step, KLU, reltol=3e-3 and vntol=1e-5. Sparse 1.3 stalls on the word source's bridges.

Each tap setting has its own transient. A code change in a running lane pulls VB down by several millivolts, and it recovers with a time constant of about 2.5 ns (doc/failures/tail_bias_code_step.md), which would cost more simulated time than a start from the operating point.

## Measurements

The sent bits are read from D[31:0] 10 ps before each rising edge of WCK. The first two words carry the logic's reset and are left out, and every later bit must obey the PRBS7 recurrence b[n] = b[n-6] xor b[n-7], or the run fails.

The far-end differential voltage is sampled at 40 phases a UI on the bench clock's grid over the last 128 UIs before the end of the run (ending 0.3 ns early), with one guard UI on either side. The first PRBS7 bit reaches the far end about 4.1 ns into the run at tt and 4.5 ns at ss, so the window starts at least ten UIs later. Each phase is aligned on its own with the sent bits, by the lag with the fewest errors at that phase. The decision phase has the fewest errors and, among those phases, the largest inner eye height against its own alignment. The eye width is taken between the zero crossings of the inner height on either side of the decision phase, interpolated between phases, against the decision phase's alignment. A far end that carries the bits inverted is a failure.

| Figure | Meaning |
|---|---|
| errors, bits | Bit errors at the decision phase of the chosen setting, and the number of bits compared there |
| eye_height_mv | Inner eye height at the decision phase: the lowest sample of a 1 minus the highest sample of a 0 |
| eye_width_ui | Width of the open eye between interpolated edges, in UI |
| energy_pj | Energy from the slice's supply and the far-end termination's supply over whole word periods, divided by the bits sent in them |
| rank0_setup_ps | Worst time from the last D transition to WCK falling, at the slice's pins (50 % crossings). Rank 0 reads A while WCK is low. |
| rank0_hold_ps | Worst time from WCK rising to the next D transition. Rank 0 latches B at that edge. |
| supply_drift_pct | Difference of the mean current of the far-end termination's supply between the first and the last quarter of the compared window, over the first |
| total_supply_drift_pct | The same for the slice's and the termination's supply together |
| errors_sN, eye_mv_sN, pre_code_sN, main_code_sN, post_code_sN | Errors, eye height and codes of setting N (1 is the chosen one) |
| model_eye_mv_sN, model_error_pct | The model's eye height of setting N, and the worst of the three |model − transistor| / transistor × 100 |
| cpu_s_per_bit, cpu_s | CPU seconds of all the ngspice runs divided by the simulated UIs, and their sum |

The cell's own setup and hold times are not subtracted from the rank 0 margins. The far-end termination carries about half of the tail current and none of the switching current of the clocks and the logic. The settling check therefore uses its supply, because the slice's supply moves by several percent with the data over a quarter of the window.

A run fails (exits non-zero after printing its figures) when:

- ngspice exits non-zero, or its log holds an error, a time step too small or an aborted analysis, even with exit status 0;
- the transient ends before its stop time, which also leaves fewer bits to compare (bits falls below 127 and the row prbs7_bits fails);
- the sent bits break the PRBS7 recurrence, the far end is inverted, or WCK does not run;
- supply_drift_pct of any setting exceeds 1 %;
- the eye plot cannot be written;
- a transistor eye to be compared with the model is closed.

A run of 128 bits proves no low error rate. ngspice's devices are silent in transient, so the eye carries no noise, and the error count is that of the bits simulated.

Each setting's folder keeps lane.sp, lane.log, the waveforms (lane.dat, far_end.dat with full time precision), the sent bits (sent.txt) and the eye diagram (eye.png).

## Results

Every figure below comes from transistors (the schematic netlists of the leaf cells, no layout), from `signoff sim signoff/bastap.toml lane --corner CORNER --at wscale=1 --out build/lane/CORNER`, or `--at wscale=2` for the doubled wires. The model (benches/model_bench.py) chose the codes at each corner. Setting 2 is pre 0, main 22, post 10 and setting 3 the first cut, pre 2, main 20, post 8.

| Figure | tt | ss | ff | ss, wscale=2 |
|---|---|---|---|---|
| errors (of bits) | 0 of 128 | 0 of 128 | 0 of 128 | 2 of 128 |
| eye_height_mv | 91.2 | 87.4 | 89.2 | -23.0 |
| eye_width_ui | 0.888 | 0.890 | 0.895 | 0.000 |
| energy_pj | 0.294 | 0.266 | 0.325 | 0.276 |
| rank0_setup_ps / rank0_hold_ps | 463 / 166 | 307 / 317 | 535 / 96 | 297 / 323 |
| supply_drift_pct (chosen codes) | 0.89 | 0.43 | 0.69 | 0.37 |
| supply_drift_pct of the other settings | 0.92 / 0.82 | 0.47 / 0.87 | 0.72 / 0.64 | not run |
| chosen codes (pre, main, post) | 1, 22, 9 | 1, 22, 9 | 1, 22, 9 | 1, 22, 9 |
| eye_mv_s1 / s2 / s3 | 91.2 / 88.9 / 86.5 | 87.4 / 87.4 / 82.3 | 89.2 / 87.4 / 84.6 | -23.0 |
| model_eye_mv_s1 / s2 / s3 | 93.5 / 92.5 / 87.4 | 91.6 / 89.9 / 86.0 | 91.1 / 90.6 / 84.9 | not compared |
| model_error_pct | 4.1 | 4.7 | 3.6 | not compared |
| cpu_s_per_bit | 1.69 | 1.62 | 1.99 | 1.48 |
| CPU s of the ngspice runs | 1322 | 1264 | 1553 | 386 |
| CPU s of the whole bench (user time of signoff sim, model included) | 1439 | 1360 | 1656 | 482 |

With every wire load doubled at ss the lane makes 2 errors in 128 bits and its eye is closed (-23.0 mV), because the crossing from serializer rank 3 into ffe_delay misses there (the ffe_delay page records a negative L1E setup at ss with doubled wires). That run compares the chosen codes alone. The doubled-wire rows are reported and gate nothing.

The rank 0 margins are those of the word source's launch (80, 150 and 300 ps at ff, tt and ss) against the transistor WCK. supply_drift_pct is not a pure settling figure. The termination's current also moves with the data by a few tenths of a percent from one 32-bit quarter to the next (3.91 to 3.95 mA over 0.64 ns windows at tt, with no trend), so supply_drift_pct reads up to 0.92 % at tt and the check has little room there. The slice's and the termination's supplies together (total_supply_drift_pct) moved by 1.39, 1.01 and 1.71 % at tt, ss and ff (1.48 % at ss with doubled wires), because the switching current of the clocks and the logic follows the data. That figure is reported only.

![Far-end eye at tt](img/eye_tt.png)

The eye above is the chosen setting (s1/eye.png) of the lane at tt in the CI run of revision 1556b9d (`bash .ci/run` on a clean clone), copied to doc/img/eye_tt.png.

## Simulation cost

Device evaluation takes most of a lane's CPU time, at about 11 µs a device for every Newton iteration, because ngspice has no bypass for the OSDI devices. The table below is a benchmark of the same design (the revision before these changes, with its old top level) over the first 5 ns at tt, each row adding levers to the one above. It was run with `benches/lane.py --codes 2,20,8 --stop 5 --probe v(xdut.ck) --probe v(xdut.c2)` and the environment that signoff gives the lane at tt, and it is not a timed test.

| Deck | Devices | Accepted time points | Newton iterations | CPU s | CPU s a UI |
|---|---|---|---|---|---|
| Before: 8, 4 and 2 repeated driver units, PULSE clock, default tolerances, 1 ps step, word source through 64 extracted kit cells | 2612 | 5942 | 21495 | 717 | 5.73 |
| One driver unit a tap with units passed down as m, B-source clock, reltol=3e-3 and vntol=1e-5, 1.5 ps step, word source through 1.5 kΩ, started from zero | 1889 | 3417 | 12526 | 273 | 2.18 |
| The same, started from the driver's operating point | 1889 | 3519 | 13163 | 293 | 2.35 |
| mux2_latch in rank 0 | 1473 | 3443 | 12876 | 216 | 1.73 |
| mux2_latch in ranks 0 to 2 | 1161 | 3598 | 14062 | 211 | 1.69 |

Against the first row, the second row moved the far-end differential voltage by at most 0.26 mV from 1 to 5 ns, the 6 WCK crossings by at most 0.23 ps, the 100 CK crossings by at most 0.08 ps and the 50 C2 crossings by at most 0.14 ps. The third row starts the driver's bias from an operating point, which is meant to change the far end. The last two rows change the design, so that a word leaves the serializer earlier, and their waveforms were not compared with the first row. The serializer bench checks their word order at tt, ss and ff (see the serializer page). An abstol of 1 nA on top of the third row gave 2.45 CPU s a UI and was not kept. The first 5 ns are mostly start-up. In the whole runs of the results above, with the top level that carries the duty detector and the seven-bit trim (1220 devices), a 10.4 ns setting took 420 to 526 CPU seconds, and cpu_s_per_bit is the sum over the three settings divided by their 780 simulated UIs. The aim of 1 CPU s a UI, and the limit of 1.5 asked of every corner, are not met at every corner (see the table). The cost per device and Newton iteration is about the same in every row, so the rest would have to come from fewer devices (the 100 devices of rank 3, the 180 of ffe_delay and the 120 of clkgen are now the largest groups after the 672 of ranks 0 to 2) or from fewer iterations at each time point (3.7 to 3.9).

## Tests

tests/test_lane.py checks the lane's measurements on synthetic waveforms with known answers: the eye, injected errors, energy from known currents, rank 0 margins from a known launch, a supply current that ramps by 0.4 % and by ±5 % over the run, a transient that ends 2 ns early, a sent stream with one wrong bit, close time points in far_end.dat, eye plots that cannot be written, the top's pins (seven-bit and six-bit trim, unknown and missing pins), the deck's start from its operating point, the B-source clock's crossings and edges, and the model comparison in both orders. A stand-in ngspice on PATH checks that an aborted run that exits 0 fails. tests/test_measure.py checks the measurement library, among others a peaked eye whose centre sits at phase 34 of 40 and eye edges that fall between phases.
