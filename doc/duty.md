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

Each decision is one transient of about 0.37 ns from the operating point of the clock path, with duty_rc started at its settled state. The start is found from the run itself: the replica's last period before the sample gives the periodic steady state of the RC network (its DC value is the mean of DY, exactly), and when the network's state at the sample differs from it by more than 0.1 mV, the start is corrected through the network's transition matrix and the run is repeated. A decision is also accepted when the settled input lies further on the side that the comparator chose. The StrongARM then fires once on WCK, and DCC_UP is read at the end, which must be within 20 % of a rail.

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
