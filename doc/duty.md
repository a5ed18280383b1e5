# Duty-cycle detector and loop

The duty loop keeps the even and odd UIs of the 25 Gb/s taps equal. A replica selector in ffe_delay runs on the same CKD and CKBD wire as the three tap selectors and passes a static 1 and 0, so its output DY is a 12.5 GHz square wave whose duty follows that of CKD. duty_detector averages DY and its complement DYB and compares the two averages on each WCK rise. The logic reads the decision (DCC_UP) and steps the 7-bit trim code of dcc_trim in clkgen.

```
CK/CKB ─► ck_delay ─ CKD/CKBD ─┬─► 7 latch_hr, 3 tap sel2 ─► PRE MAIN POST
                               └─► replica sel2 ─ DY/DYB ─► duty_rc ─► strongarm ─► DCC_UP
SWAP ─► ck_delay (SWAPB) ─► replica inputs               WCK ─┘
```

## Replica

The replica is the cell used for the taps (sel2), on the same clock wire. Its A and B inputs are SWAPB and SWAP, which ck_delay makes with a 1-fin inverter, and AB and BB are the complements. With SWAP clear it passes 1 while CKD is high, and with SWAP set it passes 0 while CKD is high. The replica adds its own rise and fall skew and the detector adds its offset, and neither follows the swap, so the mean of the two lock codes cancels both while the true CKD error changes sign.

## duty_rc

Each side is two RC sections of 10 kΩ·rscale and 120 fF·cscale (1.2 ns each). The 12.5 GHz ripple at the comparator input is about 0.09 mV differential (see the results), under the 0.2 mV that a decision at a fixed WCK phase can tolerate. The network is passive, so its DC output equals the mean of DY and DYB, including their droop into the 10 kΩ load.

## strongarm

The comparator is an nmos-input StrongARM with 60 fins a side in the input pair, a 24-fin tail on WCK, and reset devices on both output and both internal nodes while WCK is low. Each output drives an equal 2-fin inverter, and a NOR SR latch behind the inverters holds the decision while the comparator resets. The buffers keep the latch state from loading OUTP and OUTN unequally (see the failure note on the comparator's latch hysteresis).

| Port | Direction | Description |
|---|---|---|
| DY, DYB | in | Replica output and complement, from ffe_delay |
| WCK | in | 781.25 MHz word clock; the comparator decides on its rise |
| DCC_UP | out | Asserted when the average of DYB is above that of DY, valid one WCK cycle after the rise |
| VDD, VSS | supply | 0.7 V |

```
.subckt duty_detector DY DYB WCK DCC_UP VDD VSS
.subckt duty_rc IN INB OUT OUTB VSS
.subckt strongarm INP INN CLK OUT VDD VSS
```

## Sign of DCC_UP

| SWAP | Replica while CKD is high | CKD high phase short | Logic |
|---|---|---|---|
| 0 | 1 | DCC_UP asserted, so the code must rise | steps up on DCC_UP |
| 1 | 0 | DCC_UP deasserted | inverts DCC_UP |

A higher trim code lengthens the high phase of CKD.

## Loop rules

The logic's duty loop locks twice from code 64, first with SWAP clear and then with SWAP set. In each lock it waits 16 WCK cycles after a step, takes the majority of three decisions and steps by one code. A lock ends at the second reversal of direction, with the code it holds at that moment. If the code sits at a rail while the decision still asks to go further, for eight steps in a row, the lock ends at the rail and fail is set. The code applied afterwards is the mean of the two lock codes rounded half up, or the rail code if only one lock ended at a rail.

## Duty bench

benches/duty.py is a command bench (`signoff sim signoff/bastap.toml duty --corner CORNER`). For each of 16 fixed seeds it draws a threshold offset (delvtrand) of vt_sigma_fin/sqrt(nfin·m) for every device of ckbuf, dcc_trim, ck_delay, the four sel2, duty_rc and strongarm, giving each instance its own copy of its cell. One worker runs each seed with one ngspice thread.

The bench deck holds ckbuf and dcc_trim wired as in clkgen, the whole ffe_delay level, and duty_detector. The pad clock swings 0 to VDD with 10 ps edges through 50 Ω a side. Divider stage 1 is replaced by a capacitor for its clock pin, because the dividers have no operating point, and WCK comes from a bench source through 100 Ω at 3 CK periods plus 30 ps.

### Decisions

ngspice's devices are silent, so the comparator's decision at a given code is a fixed function of the code. The bench therefore finds the code at which each lock's decision flips, and then applies the loop's rules to that decision function. With a monotonic trim, the decision asks up below the flip code and down from it on, and the loop started at 64 ends one code under the flip code when it climbs and at the flip code when it descends, or at a rail. These are exactly the codes that the logic reaches by stepping and voting, because every vote of three equal decisions returns the same decision.

Each decision is one transient of about 0.37 ns from the operating point of the clock path, with duty_rc started at its settled state. The start is found from the run itself: the replica's last period before the sample gives the periodic steady state of the RC network (its DC value is the mean of DY, exactly), and when the network's state at the sample differs from it by more than 0.1 mV, the start is corrected through the network's transition matrix and the run is repeated. A decision is also accepted when the settled input lies further on the side that the comparator chose. The StrongARM then fires once on WCK, and DCC_UP is read 100 ps later. A decision that has not reached 20 % of a rail by then is run again with the rest of WCK's high phase, and fails the bench if it still has not. When the operating point of a run fails, which happens at ff, the run starts from zero volts instead, with the same duty_rc start.

The flip code is searched from code 64 with the trip point of the comparator, which every decision brackets (an up decision places it below the input at the sample, a down decision above). The next code is the one at which the settled input is expected to cross the middle of the bracket, falling back to bisection, and the search ends when two adjacent codes have been decided both ways. The bench stops with an error if one trip point cannot explain all decisions of a seed.

### UI mismatch

With both lock codes known, one transient sends PRBS7 through E and O (200 Ω sources with 10 ps edges), with the trim at 64 for 48 bits and then at the applied code for the next 48 bits. The taps drive ffe_driver with the main tap alone (20 units, pre and post at 0) into the pad leads and a 50 Ω line to VDD a side. The mismatch is the mean width of the even UIs minus that of the odd UIs, from the zero crossings of TXP minus TXN after the first period of each segment. Each crossing is placed on the nearest boundary of one ideal 40 ps grid for the whole run, whose phase is the circular mean of all crossings, so a UI with no transition still counts through its neighbours and both segments keep the same even and odd UIs. The latency from CKD to the pad crossing is close to one UI at tt, so the bench does not tie the sign to a CKD edge, and only the magnitude is judged.

| Figure | Meaning |
|---|---|
| mismatch_trimmed_ps | Worst magnitude over the seeds at the applied code |
| mismatch_untrimmed_ps | Worst magnitude over the seeds at code 64 |
| ripple_at_sample_mv | Largest differential ripple of duty_rc at the sampling instant, over every decision |
| ripple_peak_mv | Largest differential ripple at any phase |
| rail_locks | Seeds whose applied code came from a rail |
| cpu_s_per_seed_max, cpu_s_per_seed_mean | ngspice CPU seconds a seed |

The bench also prints, for each seed, both flip codes, both lock codes, the applied code and both mismatches.

## Results

Every figure comes from transistors with threshold mismatch (schematic netlists, no layout) in `signoff sim signoff/bastap.toml duty --corner CORNER`, run folders build/duty/duty_tt, duty_ss and duty_ff. The sixteen seeds are 1 to 16.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_trimmed_ps (worst seed, limit 3) | 2.97 (seed 8) | 4.20 (seed 8) | not finished |
| mismatch_untrimmed_ps (worst seed) | 3.27 (seed 12) | 6.63 (seed 12) | not finished |
| ripple_at_sample_mv | 0.086 | 0.007 | |
| ripple_peak_mv | 0.086 | 0.050 | |
| rail_locks | 0 | 0 | |
| CPU s a seed, mean / max | 139 / 179 | 121 / 145 | about 230 (seed 2) |
| CPU minutes, all seeds | 37 | 32 | |

At ss three seeds keep 3 ps or more after the trim (seed 7 3.16 ps, seed 8 4.20 ps, seed 9 2.96 ps), so the specification's limit of 3 ps is missed at ss. The loop does what its rules say: for seed 8 both locks end at code 72, and the replica is balanced there, but the MAIN tap is not. The part of the error that the replica does not share is the difference between the two clock paths of each selector, which the swap cannot cancel (see the failure note on the selector path mismatch). Enlarging the selector's transmission gates and input inverters is the fix that the note proposes, and it is not built.

The lock codes at ss, with the flip codes that the bisection found:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Flip, SWAP clear | 60 | 62 | 80 | 62 | 84 | 71 | 59 | 73 | 74 | 56 | 63 | 82 | 71 | 69 | 64 | 81 |
| Flip, SWAP set | 60 | 62 | 68 | 68 | 86 | 83 | 71 | 73 | 68 | 62 | 57 | 76 | 73 | 64 | 73 | 78 |
| Lock, SWAP clear | 60 | 62 | 79 | 62 | 83 | 70 | 59 | 72 | 73 | 56 | 63 | 81 | 70 | 68 | 64 | 80 |
| Lock, SWAP set | 60 | 62 | 67 | 67 | 85 | 82 | 70 | 72 | 67 | 62 | 57 | 75 | 72 | 64 | 72 | 77 |
| Applied code | 60 | 62 | 73 | 65 | 84 | 76 | 65 | 72 | 70 | 59 | 60 | 78 | 71 | 66 | 68 | 79 |
| Untrimmed (ps) | 1.29 | 0.40 | -2.77 | -1.49 | -4.80 | -5.38 | 2.81 | 1.46 | 0.93 | 1.38 | 1.73 | -6.63 | -3.50 | -0.12 | -2.44 | -5.19 |
| Trimmed (ps) | -0.13 | -0.36 | 0.33 | -1.13 | 2.05 | -1.24 | 3.16 | 4.20 | 2.96 | -0.38 | 0.30 | -1.78 | -1.02 | 0.57 | -1.04 | -0.01 |
| CPU s | 122 | 103 | 130 | 140 | 101 | 110 | 122 | 113 | 145 | 119 | 143 | 129 | 102 | 124 | 87 | 143 |

At tt the worst seed (8) keeps 2.97 ps, just inside the limit, and seeds 7 and 9 keep 2.62 and 2.45 ps. They are the same three seeds as at ss.

| Seed (tt) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 59 | 60 | 82 | 62 | 82 | 68 | 58 | 71 | 73 | 51 | 62 | 83 | 70 | 67 | 62 | 82 |
| Lock, SWAP set | 58 | 60 | 65 | 65 | 86 | 82 | 69 | 71 | 65 | 62 | 55 | 71 | 70 | 63 | 73 | 74 |
| Applied code | 59 | 60 | 74 | 64 | 84 | 75 | 64 | 71 | 69 | 57 | 59 | 77 | 70 | 65 | 68 | 78 |
| Untrimmed (ps) | 1.63 | 1.21 | -1.20 | -0.14 | -2.19 | -2.43 | 2.62 | 1.57 | 1.53 | 1.56 | 1.88 | -3.27 | -1.51 | 0.68 | -0.66 | -2.49 |
| Trimmed (ps) | 0.48 | 0.21 | 0.80 | -0.14 | 1.71 | -0.28 | 2.62 | 2.97 | 2.45 | -0.01 | 0.70 | -0.69 | -0.34 | 0.87 | 0.11 | 0.32 |
| CPU s | 166 | 161 | 179 | 121 | 119 | 102 | 137 | 121 | 137 | 159 | 130 | 164 | 127 | 123 | 138 | 141 |

Seed 7 applies code 64, so its two segments compare the same code on the same bits, and they agree within 0.01 ps.

The comparator's trip point, taken as the middle of the bracket that each seed's decisions leave, has a standard deviation of 6.4 mV over the sixteen seeds at ss (6.2 mV at tt), or about 0.8 ps of replica UI mismatch (80 ps times the trip over VDD). The two locks of a seed differ by up to 14 codes for that reason, and their mean removes it.

The ff run did not finish. Its operating point fails for many decisions of some seeds (gmin and source stepping both fail), and the bench then starts the run from zero, which needs more corrections of the duty_rc start. It was stopped after seed 2 (untrimmed -1.37 ps, trimmed -0.41 ps, lock codes 59 and 58, 229 CPU s) and with the SWAP-clear locks of seeds 3, 5 and 8 at codes 88, 83 and 72, to give its CPU to the tt run.

Each seed costs 100 to 230 CPU s against the aim of 60, because each decision is a 0.37 ns transient of about 280 transistors at 4 to 7 CPU s, a seed takes 12 to 25 of them, and the PRBS run adds about 40 s.

## Detector bench

benches/detector.sp checks the sign of DCC_UP in a few seconds. It drives a real ck_delay from a 12.5 GHz clock pair (10 ps edges through 100 Ω) whose UI mismatch is set to -10 or +10 ps, loads CKD and CKBD with 7 fF and their wire for the other ten cells, and runs the replica sel2 into duty_detector. duty_rc starts at mid supply, and WCK rises once at 1.3 ns. The bench measures the UI mismatch of CKD in each run and counts the decisions whose sign disagrees with the table above, for both values of SWAP. Row detector_sign holds sign_errors at 0 at every corner.

| Run (`signoff sim signoff/bastap.toml detector --corner CORNER`, transistors) | tt | ss | ff |
|---|---|---|---|
| CKD mismatch at -10 / +10 ps of clock error (ps) | -9.79 / 10.39 | -10.49 / 11.52 | -8.93 / 11.09 |
| DCC_UP with SWAP clear, at -10 / +10 ps | 1 / 0 | 1 / 0 | 1 / 0 |
| DCC_UP with SWAP set, at -10 / +10 ps | 0 / 1 | 0 / 1 | 0 / 1 |
| sign_errors | 0 | 0 | 0 |
| CPU seconds | 10.0 | 8.5 | 12.5 |

The planted fault tests/faults/detector_swapped_inputs.patch cross-wires the StrongARM inputs in duty_detector. Applied to a copy of the project, it gave 4 sign errors at tt, ss and ff, so the row fails at every corner.

The error of 10 ps is larger than the replica's own rise and fall skew (up to 2.6 ps at ss, which moves the trip by twice that), because the bench checks only the sign. The comparator's offset and the replica's skew in the presence of mismatch are measured by the duty bench.

## Limits of the bench

- The comparator fires once in each decision run, from its reset state. In the loop it fires every WCK cycle, and each evaluation kicks about 7 mV of common mode onto the duty_rc outputs (seen at tt), which the network then carries between decisions. Any differential part of that charge is not in the decisions.
- WCK comes from a bench source at a fixed phase, not from the divider. The ripple is therefore printed both at the sampling instant and at its worst phase, which is at most 0.086 mV (tt).
- Divider stage 1 is a 1 fF + 1 fF·wscale capacitor on CK, and the latches carry no threshold offset, as the bench draws offsets only for the cells named above.
- The UI widths come from 48 bits of PRBS7 a code, the same bits for both codes. Data-dependent loading of CKD by the latches moves the CKD mismatch by up to 1.7 ps from one period to the next, so a different set of bits can move the figure by about 1 ps. In an earlier tt run whose two segments carried different bits, seed 7 gave 2.59 and 1.23 ps at the same code, which is why both codes now see the same bits.
- The doubled-wire case, the crossed corners and a second seed set were not run.
