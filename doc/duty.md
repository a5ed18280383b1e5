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

benches/duty.py is a command bench (`signoff sim signoff/bastap.toml duty --corner CORNER`). For each of 16 fixed seeds it draws a threshold offset (delvtrand) of vt_sigma_fin/sqrt(nfin·m) for every device of ckbuf, dcc_trim, ck_delay, the four sel2, duty_rc and strongarm, giving each instance its own copy of its cell. The nominal device, with no draw, is run three more times: with the bench's clock, and with the pad clock's high time 4 ps longer and 4 ps shorter (a 55/45 clock, the same 50 Ω a side, 10 ps edges and period). One worker runs each seed or case with one ngspice thread. DUTY_WORKERS sets the number of workers (4 by default), DUTY_SEEDS (for example 8,12) runs a subset of the seeds while you work, and DUTY_NOMINAL=0 leaves out the three nominal cases.

The bench deck holds ckbuf and dcc_trim wired as in clkgen, the whole ffe_delay level, and duty_detector. The pad clock swings 0 to VDD with 10 ps edges through 50 Ω a side. Divider stage 1 is replaced by a capacitor for its clock pin, because the dividers have no operating point, and WCK comes from a bench source through 100 Ω. The route loads are read from the levels (benches/level_wires.py), as the model's duty deck reads them: the CK spine, the stage 1 wire of clkgen, the E and O streams, the tap lines, DY and DYB, DCC_UP, the pad leads, and WCK's route to the detector and the serializer's WCK run. The pin loads on WCK (16·2 fF + 3 fF, as in the model's duty deck) and on DCC_UP (2 fF) are typed in the bench.

### Decisions

ngspice's devices are silent, so the majority decision at a given code is a fixed function of the code. The bench therefore finds the code at which each lock's decision flips, and then applies the loop's rules to that decision function. With a monotonic trim, the decision asks up below the flip code and down from it on, and the loop started at 64 ends one code under the flip code when it climbs and at the flip code when it descends, or at a rail. These are the codes that the logic reaches by stepping and voting once the vote at each code is known.

Each decision is one transient from the operating point of the clock path, with duty_rc started at a given state. WCK first rises 8 CK periods and 30 ps (670 ps) after the start, when CKD's high-minus-low time has settled (see the results). It then fires the StrongARM like the logic's vote of three: the votes come from real StrongARM decisions in the same transient, and between them duty_rc stays connected to the replica and carries the kick of each evaluation, as it does on the chip. Two equal votes settle the majority, so a run stops after the second vote, and after a split it is repeated with a third. DCC_UP is read 10 ps before WCK falls.

The chip spaces its votes one WCK period (1.28 ns, 16 CK periods) apart. The bench spaces them 3 CK periods (240 ps) apart, with WCK high for 160 ps, so that a run with two votes lasts 1.07 ns instead of 2.6 ns. With the junction rule a decision takes 105 to 123 ps at ss, which fits in the 160 ps, and the 80 ps low phase resets the comparator, which every run checks. A spacing of 2 CK periods would leave 80 ps of high phase with the same low phase. A whole number of CK periods keeps every vote at the same phase of the duty_rc ripple, as on the chip. A vote stands only when both StrongARM outputs and DCC_UP are at rails at the read, and the next vote only when the four reset nodes of the StrongARM (OUTP, OUTN, X and Y) are above 0.9 VDD before WCK rises. Otherwise the run is repeated at the chip's spacing with WCK high for 640 ps, and the bench fails if a vote still does not resolve. DUTY_CHIP_SPACING=1 runs every vote at the chip's spacing. Seeds 1, 7 and 13 at ss gave the same locks, applied codes and figures that way as at the bench's spacing, and took 69 to 89 CPU s a seed against 32 to 44 CPU s (`DUTY_CHIP_SPACING=1 DUTY_SEEDS=1,7,13 DUTY_NOMINAL=0 DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/chip_ss` on revision a4df4eb, against build/runs/v3_ss).

The replica's last period before the first vote gives the periodic steady state of the RC network, and its output differential is the run's settled input. The run's error is how far the network's state at the first vote lies from that steady state, the differential of the first section (MID) and of the output section added. From the run, a corrected start is found through the network's transition matrix, so that a second run at the same code starts close to settled. The settled input read from a run with a large error is itself off, because the replica's output droops into the 10 kΩ of the first section: repeated runs put it about 0.07 to 0.2 times the error away from the converged value (ff to ss), in the direction of the error. The corrected start therefore aims 0.15 times the error past the settled input, and a repeated run lands within about a fifth of the former error.

A run's decision stands in one of three ways:

- Its settled input lies at or beyond an input at which a vote chose that side, in this run or an earlier run of the seed, by 0.3 times its error, and beyond every input at which a vote chose the other side. Each vote counts at its own input with 0.3 times its own error, because the input of an unsettled run still moves while the StrongARM decides.
- Its settled input lies on the side of the majority, beyond the trip point of the detector alone by 0.15 mV and 0.3 times its error.
- Its error is under 0.1 mV.

Otherwise the run leaves the decision open, and its settled input only aims the search. The votes of a seed may cross by up to 0.15 mV (a down above an up), because the StrongARM's decision also follows its input common mode, the latch's start and the kick of the vote before it. Within one run, votes split at inputs 0.01 mV apart (seed 1 at ss, code 45: up at +10.252 mV, down at +10.242 mV and up at +10.232 mV). A settled input inside a crossed bracket stands only by the second or third rule. The bench stops with an error if the votes of a seed cross by more.

The flip code is searched from code 64 for the SWAP-clear lock and from the SWAP-clear flip code for the SWAP-set lock. After the first run, the seed's own duty_detector is run alone with its inputs held at DC (at the common mode of that run) and WCK firing once a run, and the differential input is bisected in one ngspice session to 0.1 mV. Every run of a SWAP gives its settled input against its code. The code at which the settled input reaches the trip point is interpolated between the two neighbouring codes on either side of it, or extrapolated from the two codes nearest it. With one code of the SWAP known, or when a measured slope is more than three times off the process's (1.2, 2.75 and 0.82 mV a code at tt, ss and ff), the slope of the other SWAP or of the process is used. The trip point is that of the detector alone while it lies inside the bracket of the decisions, 0.1 mV inside the bracket's nearer end otherwise, and the middle of a crossed bracket. The flip is expected at the first code above the crossing, so that code and the one under it are run, the nearer to the crossing first. The search ends when two adjacent codes stand both ways. A first run that leaves its decision open is repeated at the same code until a decision of its SWAP stands, and an estimate outside the codes still open takes the code next to the nearer end, twice as far each time it happens again. The start of duty_rc for a new code is interpolated between the corrected starts of the nearest codes run on either side, extrapolated from the nearest two, or moved from a lone one by the expected change of the settled input.

The clock sources are B-source trapezoids with the edges of the former PULSE sources, so they set no breakpoints. The decks use the lane's tolerances (reltol 3e-3, vntol 10 µV) and find the operating point by source stepping (gminsteps=0), which needs about a third of the iterations of gmin stepping. Every later decision of a seed and SWAP starts Newton from the operating point of the previous one (a .nodeset of every node but the sources and duty_rc), with the outputs of the trim's inverters set for the new code. When the operating point fails, which happens for some decisions at ff, the run is repeated with gmin stepping, then with the lane's start options (rshunt 1 GΩ, gmin 0.1 nS), and only then from zero volts with the same duty_rc start.

### UI mismatch

With both lock codes known, one transient sends PRBS7 through E and O (200 Ω sources with 10 ps edges, changed half a period after the CKD rises that the decision runs recorded, midway between the edges that close the first latches, as the serializer's rank 3 outputs change), with the trim at 64 for the first segment and at the applied code for the second. The taps drive ffe_driver at pre 2, main 21 and post 9 (tap units of its code pins) into the pad leads and a 50 Ω line to VDD a side, so that the mismatch of each tap selector's own clock paths reaches the pad. The bench prints the setting in its log. The run's time step is at most 1.5 ps.

The stream repeats one 23-bit run of PRBS7 (bits 29 to 51 from the all-ones seed, with 12 ones, 12 transitions a period and runs of up to four). Each segment is 50 bits, 4 bits for the new code to settle and then exactly two periods. Because the period is odd, each transition falls once on a boundary that starts an even UI and once on one that starts an odd UI, 23 bits later, with the same bits before it. Each crossing of TXP minus TXN is placed on the nearest boundary of one ideal 40 ps grid for the whole run, whose phase is the circular mean of all crossings, so both segments keep the same even and odd UIs. The run also saves the main tap line, whose crossings follow the CKD edges by the selector's delay alone. Its UIs that start after a CKD rise are the high-phase UIs, and the pad's transitions are matched to the tap line's by the shift that puts both on the same boundaries, so the pad's even UIs are the high-phase UIs whatever the driver's delay (failure note Duty bench labelled even and odd UIs by the pad grid's phase). The mismatch is twice the mean, over the pairs of boundaries, of the odd-start offset minus the even-start offset, which equals the mean even UI minus the mean odd UI. Rise and fall asymmetry and inter-symbol interference, the pre and post taps' included, are the same in both members of a pair, so they drop out. A pattern whose rising edges sit mostly on one parity reads the pulse width distortion as UI mismatch (see the failure note on the pattern window), so the distortion is printed as its own figure, the mean offset of the falling crossings minus that of the rising ones over the same window. A positive mismatch means that the high-phase UIs are longer, and it rises with the trim code. The rows judge the magnitude.

| Figure | Meaning |
|---|---|
| mismatch_trimmed_ps | Worst magnitude over the seeds at the applied code |
| mismatch_untrimmed_ps | Worst magnitude over the seeds at code 64 |
| mismatch_trimmed_mean_ps, mismatch_trimmed_sigma_ps | Mean and sample standard deviation (n − 1) of the signed trimmed figures over the seeds |
| mismatch_3sigma_ps | \|mean\| + 3 sigma of the signed trimmed figures. The bench refuses it for a single seed. |
| pulse_width_distortion_ps | Worst magnitude over the seeds at the applied code, positive when ones last longer (reported) |
| ripple_at_sample_mv | Largest differential ripple of duty_rc at the first vote, over every decision |
| ripple_peak_mv | Largest differential ripple at any phase |
| rail_locks | Seeds whose applied code came from a rail |
| cpu_s_per_seed_max, cpu_s_per_seed_mean | ngspice CPU seconds a seed |
| nominal_lock_clear, nominal_lock_set, nominal_code | Lock codes and applied code of the nominal device with the bench's clock |
| clock_high_plus4_trimmed_ps, clock_high_minus4_trimmed_ps | Magnitude at the applied code of the nominal device with the pad clock high 4 ps longer or shorter |
| clock_high_plus4_fail, clock_high_minus4_fail | 1 when a lock of that case ended at a rail, which sets the logic's fail flag |
| cpu_s_nominal_max | ngspice CPU seconds of the slowest nominal case |

The bench also prints, for each seed, both flip codes, both lock codes, the applied code, both mismatches, the pulse width distortion and its decision runs, and for each nominal case its locks, applied code, both signed mismatches and fail flag.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| duty_mismatch_trimmed (specification) | mismatch_trimmed_ps | at most 3 ps | every corner |
| duty_mismatch_3sigma | mismatch_3sigma_ps | at most 3 ps | tt, ss, ff |
| duty_refclk_high_plus4, duty_refclk_high_minus4 | clock_high_plus4_trimmed_ps, clock_high_minus4_trimmed_ps | at most 3 ps | every corner |
| duty_refclk_high_plus4_fail, duty_refclk_high_minus4_fail | clock_high_plus4_fail, clock_high_minus4_fail | 0 | every corner |

You can print CKD's and DY's high-minus-low time for every CK period of one run with `DUTY_SETTLING=SEED signoff sim signoff/bastap.toml duty --corner CORNER --out build/runs/NAME` (SEED is a seed number or nominal). The run starts duty_rc settled from two decisions at code 64, holds WCK low and runs 20 periods. It prints no row's figure, so signoff reports the rows as not measured.

## Results

The duty rows of the present design, with its rebuilt clock path, widened trim and larger sel2, are in the result tables of the README and the datasheet, written from the CI run of revision df6e65b: the worst trimmed seed, |mean| + 3σ, both 55/45 cases with their fail flags and the nominal device's lock codes, which are the codes that the logic finds on the model. The README's Simulation cost gives the bench's CPU seconds a seed.

### Runs on the former clock path

Every figure below comes from transistors (schematic netlists, no layout, with the junction rule) in `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner CORNER --out build/runs/NAME`: build/runs/v4_tt on revision 982b314, and build/runs/v3_ss and v3_ff on 6fc318e. The bench on the two revisions differs only in its comments. The sixteen seeds (1 to 16) carry threshold mismatch, and the nominal cases carry none. The design is the one on those revisions: ckbuf with 3 kΩ and 16-fin pmos in its skewed stages, dcc_trim with bits 4 to 6 built from equal units, sel2 with 6-fin input inverters and 8-fin pass gates, and ck_delay with 7 fF on its first stage. The figures follow the clock path, so they move with any change to ckbuf, dcc_trim or ck_delay.

| Figure | tt | ss | ff |
|---|---|---|---|
| mismatch_trimmed_ps (worst seed, limit 3) | 1.33 (seed 12) | 2.10 (seed 7) | 0.85 (seed 12) |
| mismatch_untrimmed_ps (worst seed) | 3.65 (seed 13) | 7.54 (seed 13) | 2.69 (seed 13) |
| mismatch_trimmed_mean_ps / mismatch_trimmed_sigma_ps | -0.17 / 0.70 | -0.22 / 1.12 | +0.12 / 0.48 |
| mismatch_3sigma_ps (limit 3) | 2.27 | 3.58 | 1.55 |
| pulse_width_distortion_ps (worst seed, at the applied code) | 0.92 | 1.26 | 0.64 |
| ripple_at_sample_mv / ripple_peak_mv | 0.061 / 0.085 | 0.043 / 0.048 | 0.123 / 0.143 |
| rail_locks | 0 | 0 | 0 |
| Nominal device: lock SWAP clear / set, applied code | 67 / 67, 67 | 66 / 66, 66 | 67 / 67, 67 |
| Nominal device: untrimmed / trimmed (ps) | -0.50 / -0.13 | -0.74 / -0.16 | +0.29 / +0.06 |
| Clock high 4 ps longer: applied code, trimmed (ps), fail | 0, +0.68, 1 | 11, +0.18, 0 | 0, -2.82, 1 |
| Clock high 4 ps shorter: applied code, trimmed (ps), fail | 127, -1.72, 1 | 121, -0.36, 0 | 127, +3.62, 1 |
| Decision runs a seed (a split counts twice), mean / most | 9.5 / 14 | 9.5 / 13 | 11.9 / 14 |
| Decisions whose first two votes split, of all decisions | 7 of 161 | 10 of 164 | 7 of 198 |
| Runs sent to the chip's WCK spacing | 0 | 0 | 0 |
| CPU s a seed, mean / max | 43.7 / 56.8 | 41.3 / 48.0 | 52.1 / 66.9 |
| CPU s of decisions / PRBS run / trip sweep, mean of the 19 runs | 22.7 / 19.5 / 0.7 | 22.2 / 17.9 / 0.7 | 28.3 / 20.1 / 0.8 |
| CPU s of the slowest nominal case | 45.9 | 40.1 | 40.7 |
| CPU minutes, whole bench (16 seeds and 3 nominal cases) | 13.6 | 12.9 | 15.6 |

The rows of the specification and the rows duty_mismatch_3sigma at tt and ff pass. duty_mismatch_3sigma fails at ss (3.58 ps). With the 55/45 clock both locks rail at tt and ff, so both fail rows fail there, and at ff the shorter high time also leaves 3.62 ps (see the failure notes on the 3-sigma figure at ss and on the 55/45 clock). The nominal device locks at 67, 66 and 67 at tt, ss and ff, against 68, 60 and 73 that the logic finds on the model (Design review, Review of the trained slice, T1). The sigma is the sample standard deviation of the 16 signed figures. Seed 7 still ends worse after the trim at every corner (0.89 to 1.14 ps at tt, 1.79 to 2.10 ps at ss and -0.65 to -0.81 ps at ff).

The aim of 60 CPU s a seed is met on average at every corner, and by every seed at tt and ss, while seed 7 at ff took 67 CPU s with 14 decision runs. The same decks of seed 1 at tt took 57 CPU s here and 67 CPU s in an earlier run on a busier machine (build/runs/v2_tt, revision 2220e32), so a seed's CPU time moves by about a sixth with the load of the shared machine. A decision run with two votes lasts 1.07 ns and takes about 2.5 CPU s, against 0.9 CPU s for the former single decision of 0.34 ns (seed 1 at ss, build/runs/base_ss on revision f5e9825). The main-tap-alone PRBS run was left out, so the PRBS run still takes a single transient of two segments.

### Settled clock

The settling runs show CKD's high-minus-low time for each CK period from the operating point, at code 64 with SWAP clear, duty_rc started settled and WCK held low (`DUTY_SETTLING=nominal` and `DUTY_SETTLING=1`, `signoff sim signoff/bastap.toml duty --corner ss` on revision 6fc318e, build/runs/settle_nominal_ss and settle_seed1_ss):

| CK period from the start | 3 | 7 | 8 | 12 | 16 | 18 |
|---|---|---|---|---|---|---|
| Nominal device, CKD (ps) | +1.320 | +1.424 | +1.423 | +1.444 | +1.438 | +1.440 |
| Nominal device, DY (ps) | -0.151 | -0.023 | -0.022 | +0.001 | -0.008 | -0.005 |
| Seed 1, CKD (ps) | +2.963 | +3.059 | +3.055 | +3.086 | +3.091 | +3.079 |
| Seed 1, DY (ps) | +5.196 | +5.324 | +5.322 | +5.357 | +5.365 | +5.357 |

The first vote reads the replica over the seventh period. There CKD lies within 0.04 ps of its value in the sixteenth period, where it was 0.12 to 0.13 ps short in the third. The ss seeds' trimmed mean moved from +0.64 ps (main tap alone, three periods, revision 762b8dd) to -0.22 ps, and the nominal device locks at 66, where the former bench gave 69 (Design review, Review of the standing specification, U3).

The seeds at tt:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 35 | 79 | 72 | 58 | 85 | 75 | 65 | 58 | 66 | 58 | 77 | 91 | 100 | 58 | 80 | 76 |
| Lock, SWAP set | 74 | 47 | 74 | 58 | 70 | 60 | 66 | 74 | 85 | 58 | 54 | 66 | 99 | 81 | 55 | 87 |
| Applied code | 55 | 63 | 73 | 58 | 78 | 68 | 66 | 66 | 76 | 58 | 66 | 79 | 100 | 70 | 68 | 82 |
| Untrimmed (ps) | 0.70 | 0.62 | -1.27 | 0.77 | -2.83 | -1.26 | 0.89 | -1.14 | -0.87 | 0.98 | -0.58 | -3.18 | -3.65 | -1.27 | -0.84 | -2.76 |
| Trimmed (ps) | -0.45 | 0.49 | -0.08 | 0.04 | -1.02 | -0.74 | 1.14 | -0.90 | 0.61 | 0.22 | -0.34 | -1.33 | 0.91 | -0.51 | -0.33 | -0.44 |
| Decision runs | 14 | 9 | 7 | 11 | 12 | 8 | 9 | 11 | 9 | 10 | 8 | 8 | 9 | 10 | 8 | 9 |
| CPU s | 57 | 43 | 38 | 47 | 49 | 39 | 43 | 45 | 41 | 49 | 41 | 40 | 43 | 44 | 39 | 41 |

The seeds at ss:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 46 | 71 | 71 | 58 | 82 | 72 | 64 | 61 | 68 | 58 | 71 | 85 | 93 | 63 | 73 | 76 |
| Lock, SWAP set | 68 | 53 | 71 | 56 | 73 | 64 | 65 | 71 | 80 | 60 | 59 | 71 | 95 | 76 | 59 | 81 |
| Applied code | 57 | 62 | 71 | 57 | 78 | 68 | 65 | 66 | 74 | 59 | 65 | 78 | 94 | 70 | 66 | 79 |
| Untrimmed (ps) | 1.47 | 1.40 | -2.19 | 2.16 | -5.83 | -2.44 | 1.79 | -2.08 | -1.82 | 1.90 | -0.69 | -6.23 | -7.54 | -2.34 | -1.28 | -4.99 |
| Trimmed (ps) | -0.48 | 0.87 | -0.09 | 0.19 | -1.62 | -1.25 | 2.10 | -1.49 | 0.90 | 0.49 | -0.38 | -1.99 | 1.20 | -0.56 | -0.69 | -0.65 |
| Decision runs | 11 | 9 | 7 | 10 | 13 | 7 | 7 | 10 | 11 | 11 | 10 | 9 | 9 | 9 | 11 | 8 |
| CPU s | 41 | 37 | 32 | 40 | 47 | 34 | 32 | 40 | 44 | 47 | 44 | 45 | 44 | 44 | 48 | 40 |

The seeds at ff:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Lock, SWAP clear | 28 | 81 | 76 | 56 | 92 | 77 | 65 | 59 | 66 | 60 | 78 | 95 | 106 | 55 | 87 | 75 |
| Lock, SWAP set | 78 | 43 | 82 | 62 | 70 | 59 | 66 | 76 | 88 | 56 | 47 | 64 | 102 | 84 | 54 | 91 |
| Applied code | 53 | 62 | 79 | 59 | 81 | 68 | 66 | 68 | 77 | 58 | 63 | 80 | 104 | 70 | 71 | 83 |
| Untrimmed (ps) | -0.58 | -0.53 | 1.21 | -0.44 | 2.20 | 0.96 | -0.65 | 0.80 | 0.74 | -0.68 | 0.05 | 2.22 | 2.69 | 0.79 | 0.81 | 1.98 |
| Trimmed (ps) | 0.33 | -0.36 | -0.03 | -0.04 | 0.79 | 0.65 | -0.81 | 0.47 | -0.26 | -0.18 | 0.14 | 0.85 | -0.59 | 0.30 | 0.25 | 0.40 |
| Decision runs | 14 | 14 | 11 | 12 | 11 | 9 | 14 | 10 | 12 | 11 | 11 | 13 | 12 | 12 | 14 | 10 |
| CPU s | 56 | 56 | 50 | 52 | 49 | 43 | 67 | 48 | 52 | 47 | 48 | 54 | 56 | 53 | 58 | 45 |

### Earlier benches

Before this bench, each decision was a single StrongARM decision 3 CK periods after the start, and the PRBS run drove the main tap alone (20 units). On revision 762b8dd (build/runs/a1_duty_CORNER) that bench gave 1.34, 2.85 and 0.85 ps trimmed at the worst seed at tt, ss and ff, with a mean / standard deviation of -0.14 / 0.68, +0.64 / 1.12 and +0.11 / 0.47 ps, and 50, 38 and 54 CPU s a seed on average.

### Resolution

The runs of the former bench (a single decision, main tap alone) show the bench's resolution, which has two parts.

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

- The votes fire 240 ps apart instead of the chip's 1.28 ns, so the kick of one vote onto duty_rc (about 7 mV of common mode, seen at tt) has decayed less by the next vote than on the chip. The first vote of a run carries no kick of an earlier one, while on the chip duty_rc carries the kicks of every WCK cycle.
- WCK comes from a bench source at a fixed phase, not from the divider. The ripple is therefore printed both at the first vote and at its worst phase, which is at most 0.143 mV (ff).
- Divider stage 1 is a 1 fF capacitor for its clock pin plus clkgen's wire to it, and the latches carry no threshold offset, as the bench draws offsets only for the cells named above.
- The UI widths come from two periods of one 23-bit PRBS7 run a code, the same bits for both codes, at one driver setting (pre 2, main 21, post 9). Data-dependent loading of CKD by the latches moves the CKD mismatch by up to 1.7 ps from one period to the next, and the pairs of boundaries see the same loading, so a longer or different run can still move the figure by a few tenths of a picosecond. The run and the setting were not varied.
- The SR latch behind the comparator starts the first vote of each run from the operating point, and each later vote from the one before. The bench checks that both StrongARM outputs and DCC_UP are at rails at each read, but not that DCC_UP took the side of the outputs.
- The trip sweep of the detector alone holds DY and DYB with ideal sources. It aims the search, and a run's own decision stands when its settled input lies 0.15 mV and more beyond it. Every decision still comes from the StrongARM in the transient of the whole deck.
- A code whose settled input lies within about 0.15 mV of the trip point can lock either way, because the votes may cross by that much and the side depends on the search's path.
- The nominal cases change only the pad clock's high time. Its edges, its 50 Ω source and the supply are those of the bench.
- The doubled-wire case was not run. Of the crossed corners only ss with R and C 10 % low was run, with seeds 1 and 2.
