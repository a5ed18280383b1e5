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

Each side is two RC sections of 10 kΩ·rscale and 120 fF·cscale (1.2 ns each). The 12.5 GHz ripple at the comparator input is at most 0.14 mV differential (see the results), under the 0.2 mV that a decision at a fixed WCK phase can tolerate. The network is passive, so its DC output equals the mean of DY and DYB, including their droop into the 10 kΩ load.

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

benches/duty.py is a command bench (`signoff sim signoff/bastap.toml duty --corner CORNER`). For each of 16 fixed seeds it draws a threshold offset (delvtrand) of vt_sigma_fin/sqrt(nfin·m) for every device of ckbuf, dcc_trim, ck_delay, the four sel2, duty_rc and strongarm, giving each instance its own copy of its cell. One worker runs each seed with one ngspice thread. DUTY_WORKERS sets the number of workers (4 by default), and DUTY_SEEDS (for example 8,12) runs a subset of the seeds while you work.

The bench deck holds ckbuf and dcc_trim wired as in clkgen, the whole ffe_delay level, and duty_detector. The pad clock swings 0 to VDD with 10 ps edges through 50 Ω a side. Divider stage 1 is replaced by a capacitor for its clock pin, because the dividers have no operating point, and WCK comes from a bench source through 100 Ω at 3 CK periods plus 30 ps.

### Decisions

ngspice's devices are silent, so the comparator's decision at a given code is a fixed function of the code. The bench therefore finds the code at which each lock's decision flips, and then applies the loop's rules to that decision function. With a monotonic trim, the decision asks up below the flip code and down from it on, and the loop started at 64 ends one code under the flip code when it climbs and at the flip code when it descends, or at a rail. These are exactly the codes that the logic reaches by stepping and voting, because every vote of three equal decisions returns the same decision.

Each decision is one transient of about 0.42 ns from the operating point of the clock path, with duty_rc started at a given state. The StrongARM fires once on WCK, and DCC_UP is read 150 ps later. A decision that has not reached 20 % of a rail by then is run again with the rest of WCK's high phase, and fails the bench if it still has not. With the junction rule the comparator and its latch took 105 to 123 ps at ss to resolve, so a read at 100 ps sent 30 of 68 decisions to the long run.

The replica's last period before the sample gives the periodic steady state of the RC network, and its output differential is the run's settled input. The run's error is how far the network's state at the sample lies from that steady state, the differential of the first section (MID) and of the output section added. From the run, a corrected start is found through the network's transition matrix, so that a second run at the same code starts close to settled. The settled input read from a run with a large error is itself off, because the replica's output droops into the 10 kΩ of the first section: repeated runs put it about 0.07 to 0.2 times the error away from the converged value (ff to ss), in the direction of the error. The corrected start therefore aims 0.15 times the error past the settled input, and a repeated run lands within about a fifth of the former error.

A run's decision stands in one of three ways:

- Its settled input lies at or beyond an input at which the StrongARM chose that side, in this run or an earlier run of the seed, by 0.3 times its error. The inputs of the runs count with 0.3 times their own errors as well, because the input of an unsettled run still moves while the StrongARM decides.
- Its settled input lies on the side that the StrongARM chose in the run, beyond the trip point of the detector alone by 0.15 mV and 0.3 times its error. Where the decisions bracket the trip point to 0.01 mV (seeds 2 and 15 in build/runs/r0_duty_ff), it lies within 0.06 mV of the detector alone.
- Its error is under 0.1 mV.

Otherwise the run leaves the decision open, and its settled input only aims the search. The bench stops with an error if one trip point cannot explain the inputs of all runs of a seed within these margins.

The flip code is searched from code 64 for the SWAP-clear lock and from the SWAP-clear flip code for the SWAP-set lock. After the first run, the seed's own duty_detector is run alone with its inputs held at DC (at the common mode of that run) and WCK firing once a run, and the differential input is bisected in one ngspice session to 0.1 mV. Every run of a SWAP gives its settled input against its code. The code at which the settled input reaches the trip point is interpolated between the two neighbouring codes on either side of it, or extrapolated from the two codes nearest it. With one code of the SWAP known, or when a measured slope is more than three times off the process's (1.2, 2.75 and 0.82 mV a code at tt, ss and ff), the slope of the other SWAP or of the process is used. The trip point is that of the detector alone while it lies inside the bracket of the decisions, and 0.1 mV inside the bracket's nearer end otherwise. The flip is expected at the first code above the crossing, so that code and the one under it are run, the nearer to the crossing first. The search ends when two adjacent codes stand both ways. A first run that leaves its decision open is repeated at the same code until a decision of its SWAP stands, and an estimate outside the codes still open takes the code next to the nearer end, twice as far each time it happens again. The start of duty_rc for a new code is interpolated between the corrected starts of the nearest codes run on either side, extrapolated from the nearest two, or moved from a lone one by the expected change of the settled input.

The clock sources are B-source trapezoids with the edges of the former PULSE sources, so they set no breakpoints. The decks use the lane's tolerances (reltol 3e-3, vntol 10 µV) and find the operating point by source stepping (gminsteps=0), which needs about a third of the iterations of gmin stepping. Every later decision of a seed and SWAP starts Newton from the operating point of the previous one (a .nodeset of every node but the sources and duty_rc), with the outputs of the trim's inverters set for the new code. Newton then takes about 5 iterations instead of 70 to 170, and the inputs at the sample and the settled inputs move by nanovolts (scratch decks of seed 1 at tt, codes 35 and 42). When the operating point fails, which happens for some decisions at ff, the run is repeated with gmin stepping, then with the lane's start options (rshunt 1 GΩ, gmin 0.1 nS), and only then from zero volts with the same duty_rc start.

### UI mismatch

With both lock codes known, one transient sends PRBS7 through E and O (200 Ω sources with 10 ps edges), with the trim at 64 for the first segment and at the applied code for the second. The taps drive ffe_driver with the main tap alone (20 units, pre and post at 0) into the pad leads and a 50 Ω line to VDD a side. The run's time step is at most 1.5 ps.

The stream repeats one 23-bit run of PRBS7 (bits 29 to 51 from the all-ones seed, with 12 ones, 12 transitions a period and runs of up to four). Each segment is 50 bits, 4 bits for the new code to settle and then exactly two periods. Because the period is odd, each transition falls once on a boundary that starts an even UI and once on one that starts an odd UI, 23 bits later, with the same bits before it. Each crossing of TXP minus TXN is placed on the nearest boundary of one ideal 40 ps grid for the whole run, whose phase is the circular mean of all crossings, so both segments keep the same even and odd UIs. The mismatch is twice the mean, over the pairs of boundaries, of the odd-start offset minus the even-start offset, which equals the mean even UI minus the mean odd UI. Rise and fall asymmetry and inter-symbol interference are the same in both members of a pair, so they drop out. A pattern whose rising edges sit mostly on one parity reads the pulse width distortion as UI mismatch (see the failure note on the pattern window), so the distortion is printed as its own figure, the mean offset of the falling crossings minus that of the rising ones over the same window. The latency from CKD to the pad crossing is close to one UI at tt, so the bench does not tie the sign to a CKD edge, and only the magnitude is judged.

| Figure | Meaning |
|---|---|
| mismatch_trimmed_ps | Worst magnitude over the seeds at the applied code |
| mismatch_untrimmed_ps | Worst magnitude over the seeds at code 64 |
| pulse_width_distortion_ps | Worst magnitude over the seeds at the applied code, positive when ones last longer (reported) |
| ripple_at_sample_mv | Largest differential ripple of duty_rc at the sampling instant, over every decision |
| ripple_peak_mv | Largest differential ripple at any phase |
| rail_locks | Seeds whose applied code came from a rail |
| cpu_s_per_seed_max, cpu_s_per_seed_mean | ngspice CPU seconds a seed |

The bench also prints, for each seed, both flip codes, both lock codes, the applied code, both mismatches, the pulse width distortion and its decision runs, and the decision runs a seed over the seeds (mean and most).

## Results

Every figure comes from transistors with threshold mismatch (schematic netlists, no layout, with the junction rule) in `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner CORNER --out build/runs/a1_duty_CORNER` on revision 762b8dd. The sixteen seeds are 1 to 16. The design is the one described here: ckbuf with 3 kΩ and 16-fin pmos in its skewed stages, dcc_trim with bits 4 to 6 built from equal units, sel2 with 6-fin input inverters and 8-fin pass gates, and ck_delay with 7 fF on its first stage.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_trimmed_ps (worst seed, limit 3) | 1.34 (seed 12) | 2.85 (seed 7) | 0.85 (seed 7) |
| mismatch_untrimmed_ps (worst seed) | 3.75 (seed 13) | 7.85 (seed 13) | 2.70 (seed 13) |
| Standard deviation / mean of the trimmed figures (ps) | 0.68 / -0.14 | 1.12 / 0.64 | 0.47 / 0.11 |
| pulse_width_distortion_ps (worst seed, at the applied code) | 0.76 (seed 13) | 1.30 (seed 13) | 0.53 (seed 13) |
| ripple_at_sample_mv | 0.061 | 0.043 | 0.123 |
| ripple_peak_mv | 0.085 | 0.048 | 0.143 |
| rail_locks | 0 | 0 | 0 |
| Decision runs a seed, mean / most | 8.6 / 10 | 8.2 / 10 | 10.4 / 13 |
| CPU s a seed, mean / max | 50 / 62 | 38 / 47 | 54 / 65 |
| CPU minutes, all seeds | 13.2 | 10.2 | 14.5 |

The limit of 3 ps is met at every corner, with 0.15 ps to spare at ss (seed 7), which is much less than the 0.7 ps before the junction rule. At ss the trimmed figures have a mean of 0.64 ps besides their spread, which is the part that ck_delay's slow first stage adds (see the failure note on ck_delay's duty gain). A lighter first-stage load in ck_delay is expected to take a further few tenths of a picosecond off at ss, and that change was not built here. The spread at ss (1.12 ps) is larger than the 0.67 ps at one sigma that the selector path study predicts for MAIN and the replica, so about 0.9 ps at one sigma comes from elsewhere, from the lock's rounding (half a step is 0.14 ps at ss) and from the parts of the clock path that MAIN and the replica see differently. The untrimmed figures are up to 7.9 ps at ss, against 5.2 ps before the junction rule, because ck_delay's first stage passes the duty error of ckbuf on with gain at ss.

The seeds at ss:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 49 | 74 | 74 | 61 | 84 | 75 | 66 | 64 | 70 | 61 | 73 | 87 | 96 | 65 | 76 | 79 |
| Lock, SWAP set | 71 | 56 | 73 | 59 | 76 | 66 | 68 | 74 | 83 | 63 | 62 | 74 | 97 | 79 | 62 | 84 |
| Applied code | 60 | 65 | 74 | 60 | 80 | 71 | 67 | 69 | 77 | 62 | 68 | 81 | 97 | 72 | 69 | 82 |
| Untrimmed (ps) | 1.69 | 1.40 | -2.16 | 2.29 | -5.88 | -2.34 | 1.94 | -1.84 | -1.82 | 1.76 | -0.61 | -6.34 | -7.85 | -2.30 | -1.34 | -5.00 |
| Trimmed (ps) | 0.59 | 1.71 | 0.93 | 1.18 | -1.12 | -0.28 | 2.85 | -0.36 | 1.80 | 1.23 | 0.62 | -1.23 | 1.85 | 0.17 | 0.12 | 0.19 |
| Pulse width distortion (ps) | 0.78 | -0.06 | 1.04 | 0.33 | 0.84 | -0.20 | -1.21 | 0.63 | -0.26 | 0.12 | -0.48 | -0.25 | -1.30 | -0.25 | -0.69 | -0.17 |
| Decision runs | 7 | 9 | 9 | 8 | 8 | 7 | 8 | 7 | 9 | 9 | 8 | 9 | 7 | 8 | 8 | 10 |
| CPU s | 45 | 47 | 46 | 43 | 39 | 37 | 34 | 32 | 31 | 38 | 29 | 35 | 39 | 40 | 38 | 41 |

The seeds at tt:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 36 | 79 | 72 | 58 | 86 | 75 | 65 | 59 | 66 | 58 | 77 | 91 | 100 | 58 | 80 | 76 |
| Lock, SWAP set | 75 | 47 | 74 | 59 | 70 | 60 | 66 | 74 | 86 | 58 | 54 | 66 | 99 | 82 | 55 | 87 |
| Applied code | 56 | 63 | 73 | 59 | 78 | 68 | 66 | 67 | 76 | 58 | 66 | 79 | 100 | 70 | 68 | 82 |
| Untrimmed (ps) | 0.78 | 0.58 | -1.24 | 0.80 | -2.82 | -1.25 | 0.92 | -1.00 | -0.85 | 0.85 | -0.53 | -3.23 | -3.75 | -1.21 | -0.91 | -2.75 |
| Trimmed (ps) | -0.21 | 0.46 | -0.07 | 0.19 | -1.03 | -0.74 | 1.18 | -0.64 | 0.63 | 0.09 | -0.28 | -1.34 | 0.81 | -0.45 | -0.40 | -0.44 |
| Pulse width distortion (ps) | 0.55 | 0.03 | 0.74 | 0.30 | 0.58 | -0.09 | -0.72 | 0.50 | -0.09 | 0.14 | -0.25 | -0.13 | -0.76 | -0.07 | -0.35 | -0.00 |
| Decision runs | 8 | 10 | 8 | 10 | 9 | 8 | 7 | 9 | 9 | 8 | 9 | 8 | 9 | 10 | 9 | 7 |
| CPU s | 42 | 43 | 43 | 47 | 45 | 41 | 43 | 48 | 53 | 59 | 62 | 54 | 53 | 54 | 55 | 51 |

The seeds at ff:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 28 | 81 | 76 | 56 | 92 | 77 | 65 | 59 | 66 | 60 | 78 | 95 | 106 | 56 | 87 | 75 |
| Lock, SWAP set | 78 | 43 | 82 | 62 | 71 | 59 | 66 | 76 | 88 | 56 | 46 | 64 | 102 | 83 | 54 | 91 |
| Applied code | 53 | 62 | 79 | 59 | 82 | 68 | 66 | 68 | 77 | 58 | 62 | 80 | 104 | 70 | 71 | 83 |
| Untrimmed (ps) | -0.63 | -0.52 | 1.19 | -0.43 | 2.13 | 0.91 | -0.69 | 0.73 | 0.67 | -0.69 | -0.01 | 2.19 | 2.70 | 0.80 | 0.84 | 1.94 |
| Trimmed (ps) | 0.29 | -0.35 | -0.05 | -0.03 | 0.72 | 0.60 | -0.85 | 0.41 | -0.33 | -0.20 | 0.16 | 0.84 | -0.54 | 0.32 | 0.30 | 0.44 |
| Pulse width distortion (ps) | 0.36 | 0.01 | 0.50 | 0.22 | 0.36 | -0.08 | -0.51 | 0.35 | -0.07 | 0.07 | -0.19 | -0.13 | -0.54 | -0.04 | -0.23 | 0.00 |
| Decision runs | 10 | 10 | 9 | 12 | 10 | 9 | 10 | 9 | 11 | 12 | 11 | 10 | 10 | 13 | 11 | 9 |
| CPU s | 59 | 61 | 54 | 65 | 61 | 62 | 58 | 51 | 48 | 53 | 49 | 42 | 53 | 57 | 56 | 39 |

### Before the junction fixes

With the junction rule alone the same bench gave 4.58 ps trimmed and 9.51 ps untrimmed at ss (seed 7 and seed 5), 3.20 ps of pulse width distortion and 93 CPU s a seed. The steps that brought it back, each run at ss with all sixteen seeds:

| Design at ss | Trimmed, worst (ps) | Untrimmed, worst (ps) | Trimmed, standard deviation / mean (ps) | CPU s a seed, mean |
|---|---|---|---|---|
| Junction rule alone (ck_delay at 4.5 fF) | 4.58 | 9.51 | 1.80 / 1.66 | 93 |
| New ckbuf and dcc_trim, read at 150 ps not yet in (ck_delay at 8 fF) | 4.66 | 8.61 | 1.74 / 0.97 | 92 |
| Also sel2 branch devices doubled and the read at 150 ps (ck_delay at 8 fF) | 3.06 | 8.70 | 1.10 / 0.91 | 58 |
| Also ck_delay at 7 fF | 2.85 | 7.85 | 1.12 / 0.66 | 67 |

The first row was run on a tree with the junction rule and the former driver (build/runs/duty_ss of that tree), the others in build/runs/duty1_ss, duty2_ss and duty3_ss. The new trim adds 16 devices with a threshold offset, which shifts the random draws of the cells after it, so the seeds of the first row are not the same draws as those of the others. The seeds of the last three rows are the same draws scaled to the new fin counts.

### Cost before and after

The figures below are the CPU seconds of ngspice a seed. They were taken on a shared machine, where the CPU seconds of the same run vary by up to a factor of two with the load on the other cores, so iteration counts are given where they were compared.

| | tt | ss | ff |
|---|---|---|---|
| Before (build/duty/duty_CORNER), mean / max | 139 / 179 | 121 / 145 | about 230 (seed 2, run stopped) |
| After (build/duty2/CORNER), mean / max | 67 / 81 | 63 / 74 | 72 / 86 |
| After: decision runs a seed, mean | 9.1 | 9.1 | 10.4 |
| After: CPU s of decisions / PRBS run / trip sweep | 21.5 / 43.7 / 1.4 | 20.8 / 40.7 / 1.5 | 27.3 / 43.8 / 1.4 |
| Decision runs repeated for the operating point | 0 | 0 | 1 (with gmin stepping) |

With the repeated 23-bit run (build/duty3/CORNER, 50 bits a code instead of 48), a seed took 59, 57 and 71 CPU s on average at tt, ss and ff, and at most 69, 63 and 83 CPU s, in runs with five workers while other simulations shared the machine.

Before the change a seed took 12 to 25 decision runs, about half of them corrections of the duty_rc start. A decision run at tt took 1560 Newton iterations, 650 of them in dynamic gmin stepping, and now takes about 850 (source stepping, B-source clocks, the lane's tolerances). The PRBS run is now 60 to 66 % of a seed. Its time step cannot be raised: a step of 2 ps moved the figure of seed 7 at tt by 0.26 ps against a 0.5 ps step. The budget of 60 CPU s a seed is therefore met only for some seeds. The three corners take about 50 to 54 CPU minutes together.

### Cost with the junctions

The junction rule raised the cost at ss from 64 to 93 CPU s a seed, because a seed took 14 to 21 decision runs instead of about 9. Two causes added runs. The trim stepped backward at 63 to 64, so the search, which takes the change of the settled input between two codes as the slope, aimed some seeds tens of codes away (code 30 for seed 10). And the comparator resolved 105 to 123 ps after the sample, so 30 of 68 decisions in the first run with the new trim went on to the long run of 600 ps. With the monotonic trim and the read at 150 ps no decision needed the long run, and a seed took 7 to 13 decision runs at ss:

| Run (build/runs/duty3_CORNER) | tt | ss | ff |
|---|---|---|---|
| CPU s a seed, mean / max | 92 / 115 | 67 / 93 | 85 / 113 |
| Decision runs a seed, mean (range) | 11.2 (8 to 15) | 10.4 (7 to 13) | 10.4 (8 to 14) |
| CPU s of decisions / PRBS run / trip sweep, mean | 36.0 / 54.1 / 1.7 | 24.9 / 40.4 / 1.4 | 35.5 / 47.6 / 1.7 |
| Decisions sent to the long run | 0 | 0 | 0 |
| Decision runs repeated for the operating point | 0 | 0 | 4 |

The tt and ss runs aimed their first decisions with the former slopes of 1.9 and 3.1 mV a code, and the ff run with the present 0.82 mV. Other simulations shared the machine during all three runs (load average 5.7 to 7 on 8 cores during the tt run). The PRBS runs, whose length and time step are the same at every corner, took 54 and 48 CPU s at tt and ff against 40 s at ss and 41 to 44 s in the runs before the junction rule, so the figures at tt and ff carry the load of the machine and are not comparable run to run. The aim of 60 CPU s a seed is missed on average at every corner in these runs. The CI run of revision ef31063 met it on a faster host, with 26 to 32 CPU s a seed on average (README, Simulation cost).

The CPU seconds of the same PRBS run ranged from 31 to 56 s between seeds at ss with the same deck length, so most of the spread between seeds and between runs is the load of the shared machine.

### Cost of the decision search

The decision search of the present bench was run against the one before it on the same tree, with all sixteen seeds and three workers at each corner: build/runs/r0_duty_CORNER on revision 3c7d29a and build/runs/a1_duty_CORNER on 762b8dd (transistors).

| Run | tt | ss | ff |
|---|---|---|---|
| Decision runs a seed, mean / most, before | 10.4 / 15 | 10.3 / 14 | 10.4 / 14 |
| Decision runs a seed, mean / most, after | 8.6 / 10 | 8.2 / 10 | 10.4 / 13 |
| Runs that left their decision open, after | 31 of 138 | 26 of 131 | 58 of 166 |
| CPU s a seed, mean / max, before | 54.8 / 65.6 | 57.6 / 76.6 | 72.6 / 90.5 |
| CPU s a seed, mean / max, after | 49.5 / 61.5 | 38.3 / 47.3 | 54.2 / 65.4 |
| CPU s of decisions / PRBS run / trip sweep, mean, before | 20.1 / 33.6 / 1.2 | 21.3 / 35.0 / 1.3 | 28.3 / 43.0 / 1.3 |
| CPU s of decisions / PRBS run / trip sweep, mean, after | 15.6 / 32.7 / 1.2 | 11.8 / 25.5 / 1.0 | 19.2 / 34.0 / 1.0 |
| Decision runs repeated for the operating point, before / after | 0 / 0 | 0 / 0 | 4 / 2 |

The PRBS run is the same deck in both, so its CPU time shows the load of the shared machine, which was lighter during the ss and ff runs after the change. Measured against the PRBS run of the same seeds, the decisions took 0.60, 0.61 and 0.66 of its time before and 0.48, 0.46 and 0.56 after, at tt, ss and ff. The decision decks of seed 9 at tt, rerun with ngspice's rusage, took 841 Newton iterations a run before (111 of them for the operating point) and 747 after (14). At ff the trim step is 0.82 mV a code, so a code next to the flip lies within a few tenths of a millivolt of the trip point and needs a run that starts settled, and the search saves no runs there.

The PRBS run was left as it is. At tt (seed 1) it takes 3215 time points over 4.35 ns under the 1.5 ps limit, and 10,741 Newton iterations, 183 of them for the operating point. Scratch copies of the PRBS decks of build/runs/r0_duty_CORNER gave these changes (transistors, not kept):

| Change to the PRBS deck | Saving | Largest move of a figure |
|---|---|---|
| abstol 0.1 nA / 1 nA (seed 1 at tt) | 1.8 / 3.6 % of the iterations | 0.0023 ps (trimmed) |
| Gear integration (seed 1 at tt) | none | 0.147 ps (trimmed) |
| Fill of 3 / 2 / 1 clock periods instead of 4, same bits in each window (seeds 7 and 13 at ss, seed 7 alone for 3) | about 1.8 / 3.7 / 5.5 % of the time points | 0.005 / 0.015 / 0.015 ps (untrimmed) |

The driver and the clock path are still settling from their operating point at ss when the first window starts, so a shorter fill moves the untrimmed figure there seven times as much as at tt (0.002 ps for seed 1), and the fill stays at four periods. A decision run could also end once the StrongARM's latch has resolved, 60 to 120 ps after the sample, which would save about a tenth of a run at tt. An ngspice `stop when` on the latch's set inputs made ngspice report a convergence failure after the stop, so that was not used.

The aim of 60 CPU s a seed is met on average at every corner in the runs after the change, and by every seed at ss, while seeds at tt and ff took up to 62 and 65 CPU s on the shared machine.

### Locks that the decision search moved

Against the decision search before it (build/runs/r0_duty_CORNER), the present one moved six locks of the 96 and the applied code of four seeds. Every other lock and applied code, every untrimmed figure and the worst figure of each corner are the same. Four of the moves correct a decision that the former search took from a run whose settled input was off, because it tested only the output section of duty_rc or took the settled input as read (see the failure note on the unsettled first section):

| Seed | Lock, before / after | Applied code, trimmed (ps), before / after | Code of the moved decision |
|---|---|---|---|
| 14 at tt | SWAP clear 59 / 58 | 71, -0.32 / 70, -0.45 | 58 read +4.39 mV from a run 0.09 mV off whose input (+4.48 mV) lay above the trip point. Runs that started settled read +4.38 mV, and the StrongARM chose down at +4.38 mV. |
| 4 at ss | SWAP clear 64 / 61 | 62, 1.76 / 60, 1.18 | 64 was taken from its first run, whose first section was 32 mV off. It read +6.03 mV, above the trip point (+5.59 mV alone), and the corrected run read -2.5 mV. |
| 13 at ss | SWAP clear 95 / 96 | 96, 1.56 / 97, 1.85 | 96 was taken from a run whose output section was 0.07 mV off and first section 8.5 mV off. It read -4.77 mV, below the trip point (-3.87 mV alone), and a run 0.29 mV off read -2.52 mV. |
| 16 at ss | SWAP set 83 / 84 | 81, -0.10 / 82, 0.19 | 84 was taken as up from a run whose first section was 1.6 mV off (+6.71 mV). A run 0.013 mV off read +6.41 mV, and the StrongARM chose down at +6.42 mV. |

The other two lie within 0.05 mV of the trip point, where the bench cannot tell the side. At tt seed 9 moved from 85 to 86 with SWAP set (code 86 settles at -0.057 mV, and the StrongARM chose up at -0.052 mV and down at -0.108 mV), and at ff seed 14 moved from 84 to 83 with SWAP set (code 84 settles at +3.915 mV, up at +3.962 mV and down at +3.906 mV), both with the same applied code. The per-seed tables of build/runs/duty3_CORNER, made on an earlier revision, had the present locks of seed 14 at tt and seed 13 at ss.

### Resolution

The same seeds agree before and after within the bench's resolution, which has two parts.

A lock code moves by one when the settled input of a code lies within a few tenths of a millivolt of the trip point, because any change of the deck's numerics moves the settled input that much. At ss one lock of the 32 moved (seed 11, SWAP clear, 63 to 62, with the same applied code). At tt six locks moved by one code (seeds 3, 9, 12, 13 twice and 16) and the applied code of seeds 12, 13 and 16 by one, which changed their trimmed figures by 0.1 to 0.2 ps. For seed 12 at tt (code 72, SWAP set), the settled input was -9.05 mV with the former deck, -9.36 mV with the present one and -9.45 mV with a 0.25 ps step and reltol 1e-4, so the present deck is the closer one.

The UI mismatch from the PRBS run depends on the time step by about 0.1 ps. These runs used the former 48-bit window:

| Deck (tt) | Seed 8, code 64 / 71 (ps) | Seed 7, code 64 (ps) |
|---|---|---|
| Former: PULSE clocks, reltol 1e-3, step 1.5 ps | 1.569 / 2.973 | 2.62 |
| Present: B-source clocks, reltol 3e-3, step 1.5 ps | 1.586 / 3.002 | 2.617 |
| B-source clocks, reltol 3e-3, step 2 ps | 1.609 / 2.956 | 2.426 |
| Reference: step 0.5 ps, reltol 1e-3 | 1.662 / 3.046 (PULSE) | 2.688 (B-source) |

At ss the worst figure moved from 4.20 to 4.15 ps and the other trimmed figures by at most 0.07 ps, and the ff seed that the former run finished (seed 2) moved from -1.37 and -0.41 ps to -1.33 and -0.39 ps.

With the paired measure, the PRBS runs of three seeds were repeated in ngspice with other step limits (the decks of build/duty3/CORNER/spec/duty/CORNER/seedN/prbs.sp with only the step changed). The figures are untrimmed / trimmed in ps:

| Seed | 0.5 ps step | 1.5 ps step (the bench) | 2 ps step |
|---|---|---|---|
| 3 at tt | -0.756 / 1.252 | -0.805 / 1.186 | -0.854 / 1.093 |
| 7 at tt | 1.265 / 1.270 | 1.194 / 1.200 | 1.066 / 1.071 |
| 8 at tt | -0.180 / 1.202 | -0.253 / 1.123 | -0.269 / 1.108 |
| 3 at ss | -0.889 / 2.168 | -0.874 / 2.124 | -0.948 / 2.099 |
| 7 at ss | 1.708 / 2.077 | 1.675 / 2.041 | 1.662 / 2.030 |
| 8 at ss | -0.399 / 2.264 | -0.428 / 2.268 | -0.432 / 2.222 |

The bench's 1.5 ps step stays within 0.08 ps of the 0.5 ps step, and a 2 ps step moves a figure by up to 0.20 ps while it saves about a fifth of the PRBS run, so the step stays at 1.5 ps.

### Selector path mismatch

The trimmed residual is the difference between MAIN's A-path and B-path clock delays less that of the replica, because the double lock cancels only what the swap inverts. benches/sel2_path_study.py puts a one-sigma offset of vt_sigma_fin/sqrt(fins) on each device of one sel2 in turn, at ss, and sums the squares of the changes of the cell's even-minus-odd UI mismatch. The output inverters and the cross-coupled pair are shared by both paths and do not contribute.

The junction rule puts about 0.5 fF of drain junction on M and MB, and the pass gates then take longer to move them, so the same offsets move the edges further. With the former 3-fin input inverters and 4-fin pass gates one sel2 added 1.00 ps at one sigma at ss (0.73 ps before the rule), or 1.41 ps for MAIN and the replica together, about 4.2 ps at three sigma. The branch devices are therefore 6 and 8 fins:

| Device of each of the four data branches | Fins | Offset at one sigma (mV) | Mismatch (ps), 3 and 4 fins | Mismatch (ps), 6 and 8 fins |
|---|---|---|---|---|
| Pass gate nmos | 8 | 10.6 | 0.39 | 0.19 |
| Pass gate pmos | 8 | 10.6 | 0.26 | 0.13 |
| Input inverter pmos | 6 | 12.2 | 0.15 | 0.06 |
| Input inverter nmos | 6 | 12.2 | 0.07 | 0.03 |
| One sel2, root sum of squares | | | 1.00 | 0.47 |
| MAIN and the replica together | | | 1.41 | 0.67 |

The study's CK-to-output delay falls from 21.9 to 17.3 ps. Each sel2 now loads CKD and CKBD with 32 fins of gate a phase instead of 16, about 251 fins a phase in all instead of 187 with the 16-fin latches, and each latch output that feeds a selector carries 12 fins of input inverter instead of 6. The runs are `.venv/bin/python benches/sel2_path_study.py --header build/runs/duty1_ss/spec/duty/ss/header.spice --netlist build/runs/duty1_ss/spec/duty/ss/cells.spice --scales 1` (and 2), transistors, with the junctions.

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
- WCK comes from a bench source at a fixed phase, not from the divider. The ripple is therefore printed both at the sampling instant and at its worst phase, which is at most 0.144 mV (ff).
- Divider stage 1 is a 1 fF + 1 fF·wscale capacitor on CK, and the latches carry no threshold offset, as the bench draws offsets only for the cells named above.
- The UI widths come from two periods of one 23-bit PRBS7 run a code, the same bits for both codes. Data-dependent loading of CKD by the latches moves the CKD mismatch by up to 1.7 ps from one period to the next, and the pairs of boundaries see the same loading, so a longer or different run can still move the figure by a few tenths of a picosecond. The run was not varied.
- The SR latch behind the comparator starts each decision run from the operating point, which leaves DCC_UP high in some runs and low in others, and Newton starts it from the previous run's state. A comparator that did not fire at all would therefore read as the side the latch started on. The bench checks only that DCC_UP ends at a rail.
- The trip sweep of the detector alone holds DY and DYB with ideal sources. It aims the search, and a run's own decision stands when its settled input lies 0.15 mV and more beyond it, which rests on the 0.06 mV seen at ff where the decisions bracket the trip point closely. Every decision still comes from the StrongARM in the transient of the whole deck.
- A code whose settled input lies within about 0.05 mV of the trip point can lock either way, because the run that decides it starts up to 0.1 mV from settled and the side depends on the search's path (seed 9 at tt and seed 14 at ff).
- The aim of 60 CPU s a seed is met on average at every corner in the runs above (38 to 54 CPU s), but the slowest seeds at tt and ff took 62 and 65 CPU s on the shared machine. The PRBS run is about two thirds of a seed.
- The doubled-wire case, the crossed corners and a second seed set were not run.
