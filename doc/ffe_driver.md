# FFE output driver

The output driver is a current-mode (CML) stage with three differential pairs, one for each FFE tap, that share the 50 Ω termination at the pad. Each pair is switched rail to rail by a CMOS predriver, and its tail current comes from a binary-weighted DAC of 0.25 mA units. The main pair pulls the pad one way and the pre and post pairs are cross-wired, so their currents subtract from it. With MAIN high, TXN is pulled low and TXP − TXN is positive.

```
.subckt ffe_driver PRE PREB MAIN MAINB POST POSTB PRECODE2 PRECODE1 PRECODE0 MAINCODE4 MAINCODE3 MAINCODE2 MAINCODE1 MAINCODE0 POSTCODE3 POSTCODE2 POSTCODE1 POSTCODE0 IREF TXP TXN VDD VSS
```

You can find the level in spice/ffe_driver.sp and its testbench in benches/driver.sp.

## Ports

| Port | Direction | Description |
|---|---|---|
| PRE, PREB | in | Pre tap and its complement, 25 Gb/s, rail to rail |
| MAIN, MAINB | in | Main tap and its complement |
| POST, POSTB | in | Post tap and its complement |
| PRECODE[2:0] | in | Pre tail code, static |
| MAINCODE[4:0] | in | Main tail code, static |
| POSTCODE[3:0] | in | Post tail code, static |
| IREF | in | 50 µA reference current (±10 %), sunk by the driver |
| TXP, TXN | out | Pad, with 50 Ω·rscale to VDD and 150 fF·cscale to VSS per side |
| VDD, VSS | supply | 0.7 V |

Every tap input loads its selector with 17 pmos and 17 nmos input fins, about 1.8 fF estimated from 0.052 fF of gate per fin. An ac run of ffe_driver at tt with every tap line held at mid-rail, where the input stages' Miller gain is largest, gave 4.29, 4.27 and 4.28 fF on PRE, MAIN and POST, against 1.0, 4.0 and 2.0 fF for the former driver with junctions (transistors, a one-off deck that is not kept). The pad lead (30 µm, 6 fF·wscale per side) is not part of the level and must be added by the level above.

## Codes

| Tap | Bits | Range | Pair and predriver units | Idle predriver input stages |
|---|---|---|---|---|
| Pre | 3 | 0 to 1.75 mA | 2 | 13 |
| Main | 5 | 0 to 7.75 mA | 8 | 1 |
| Post | 4 | 0 to 3.75 mA | 4 | 9 |

A code of n puts n tail units on the tap, at 0.25 mA each. The sum of the three codes must not exceed 32 units (8 mA), which the logic enforces. Every tap has as many predriver units as pair units, so the load per predriver and the delay through it are the same for all three taps. An idle input stage is half of a predriver's input stage (1 pmos and 1 nmos fin on each of IN and INB) that drives only its own wire, so that every tap line carries eight and a half units of input load and the selectors see equal loads. The idle stages add no switching beyond their own input and output capacitance. Every predriver keeps at least one idle stage, because a device with m=0 leaves its internal nodes floating (doc/failures/predrv_idle_stage_count.md).

Each tap is one predrv and one cml_pair instance, and each code bit is one tail_unit instance. The instance's units parameter is passed down to the m of every device and wire capacitor in the cell, so one instance with units=8 is the same circuit as eight cells in parallel. An instance m on the subcircuit would not do, because the OSDI devices ignore it. The driver bench gave the same figures to five digits with eight separate cells and with one cell of units=8 at tt (`signoff sim signoff/bastap.toml driver --corner tt`, transistors), and took 13 CPU seconds instead of 50 (before the PRBS7 case was added).

## Leaf cells

| Cell | Contents |
|---|---|
| predrv | Two chains of two inverters (2 and 3/6 fins), with a 1-fin cross-coupled pair on the middle nodes to align the edges, and a make-before-break output stage: each output has a 20-fin pmos pull-up and a pull-down of two nmos in series, 14 fins gated by its own chain and 10 fins gated by the other output. Loads idle input stages of 1 fin. OUT is taken from the INB chain, so it follows IN. |
| cml_pair | Two nmos_lvt of 96 fins, which carry 1 mA at 0.42 V of gate drive at ss. |
| tail_unit | An nmos_lvt current source (8 fins, m=5·units) over a code switch at its source (8 fins, m=10·units) that CODE turns on. The gate sits on VB through 2 kΩ·rscale per unit, with 24 fF·cscale from the gate to VSS. VDD is a port that the cell no longer uses. |
| bias | A diode of 8 fins over an always-on switch of 16 fins (a fifth of a unit's), which sinks IREF, and a 5 kΩ, 200 fF filter to VB. Its ports are IREF, VB, VDD and VSS. |
| term_pad | 50 Ω·rscale to VDD and 150 fF·cscale to VSS per side. |

predrv, cml_pair and tail_unit take a units parameter (default 1), and predrv a loads parameter (default 1), set beside each schematic in its .sym file, which xschem writes on the .subckt line. Each tail unit is switched at its source, so its gate and gate capacitor stay at VB while it is off, and a tap write draws no charge from VB (Tap writes). The switch drops about 17 mV at tt and 24 mV at ss at 0.25 mA. The bias diode sits on the same switch at a fifth of its size, which carries a fifth of the current with the same drop, so VB rises by that drop and the mirror keeps its ratio. The drop is taken from the tail device's drain-to-source voltage, which at main 31 and ss is about 0.22 V instead of 0.24 V.

A pair's gates must cross high. Where both gates sit near mid-rail, both devices are half on with little gate drive, and the common source has to fall to keep the tail current flowing. The tail device then leaves saturation, the tail current drops for a few picoseconds and the pad's common mode moves with the data (Design review, Review of the standing specification, U6). The output stage of predrv therefore lets each output fall only after the other output has risen. The pull-down of OUTB is a stack of two nmos, one gated by its own chain and one gated by OUT, so OUTB can fall only once OUT is above the nmos threshold, and OUT falls the same way behind OUTB. Both edges of the data see the same structure, so the differential crossing, the lone bit and the tap delays stay matched between rising and falling data. The rising output leads, and the gates cross at 0.60 V at ss, 0.64 V at tt and 0.68 V at ff (study decks, Results), within 0.07 V of VDD at every corner. The common source now stays at 0.26 V or more at ss under PRBS7, where the former inverter stage let it fall to 0.135 V.

Each output floats for a moment during its own edge, after its pull-up has turned off and before the other output has risen. That is how the stage breaks only after it makes, and the gate capacitance of the 96-fin pair holds the node for those few picoseconds. In a steady state each output is driven, because the pull-up of the high output and both nmos of the low output are on.

## Testbench

Each tap input pair is driven by a sel2 cell, the selector that drives it in ffe_delay, with 2 fF·wscale of tap line on each output as in the lane. The three selectors run on bench clocks CKD and CKBD of 80 ps, which have 15 ps edges (20 to 80 %) through 50 Ω and carry the 3.2 fF·wscale CKD wire. That is about what ck_delay gives CKD under its lane load at ss (15.6 ps, 18.8 ps with wires doubled, from a study deck of ffe_delay). CKD is high in the even UIs, in which each selector passes its A input, and it passes B in the odd UIs. Each of the four selector inputs (A, B, AB, BB) comes from a PWL source with 10 ps edges through 50 Ω and a 16-fin inverter, sized as the output inverter of latch_hr, with the 0.8 fF·wscale latch output wire. As a latch output would, each input changes half a UI after the clock edge that deselects it and holds for the whole phase in which it is passed. The selectors and these inverters run from the bench supply, so predriver_power_uw still counts the driver alone. The pad carries its 6 fF lead and the line's 50 Ω to a separate VDD on each side. IREF is 50 µA·irefscale from its own supply, and irefscale is 1 unless signoff sets it (`--at irefscale=0.9`). signoff writes its value after the deck's own .param line, so it overrides the default, which was checked by the 9 % drop of driver_ma at irefscale 0.9. It runs four cases at each corner:

- De-emphasis: main 17, post 15 and pre 0, the most post-heavy setting within 32 units. MAIN carries 0000 1 0000 11111111 00000000 and POST the same pattern one UI (40 ps) later.
- Main alone: main 31 with the same MAIN pattern.
- Bias ripple: the lane's codes (pre 1, main 22, post 9) with 127 bits of PRBS7 (x^7 + x^6 + 1, seed all ones) on every tap, PRE first, MAIN one UI later and POST two UIs later, through the same selectors.
- Tap writes: two code writes under the same PRBS7, each in a written transient and a reference transient of 97 UIs, described under Tap writes with its figures.

The first two cases start with an .ac run from 100 MHz to 6.25 GHz with every tap input held low. The line stays connected so that the driver keeps its real bias point, and its 100 Ω is removed from the measured differential impedance to give Zd looking into the pad. Return loss is −20 log10 |(Zd − 100)/(Zd + 100)|, and return_loss_db is the worst of both cases over the band.

The PRBS7 drive is built in the deck's control section as PWL vectors after the last reset, so the deck needs no pattern file. Each tap's stream is split into its even slots, which go to A, and its odd slots, which go to B, and the first slot starts at 80 ps, on a rising edge of CKD. Its transient runs 129 UIs with a 2 ps step limit, which moved the ripple by 1 % against a 1 ps limit and halves its cost. The ripple is read from UI 16 on, when the first pass of the pattern has loaded the tails. The lowest common source of the three taps and the pad's common-mode ripple are read over the same window, as vtail_prbs_min_v and cm_ripple_mvpp. vtail_min_v still reads the first two transients only, so that its figures stay comparable with the earlier ones. The project's own row driver_tail_min holds vtail_prbs_min_v at ss.

| Figure | Definition |
|---|---|
| return_loss_db | Worst differential return loss, 100 MHz to 6.25 GHz, first two cases |
| deemphasis_db | 20 log10 of the peak-to-peak amplitude of the transition bit over that of the eighth bit of a run, at mid-UI after the zero crossing, de-emphasis case |
| swing_mvppd | Settled differential swing, main alone |
| lone_bit_swing_ratio | Peak of TXP − TXN during the isolated one of MAIN over the settled level of the run of eight ones, main alone. The peak is searched from 5.5 to 3 UIs before the run's zero crossing. |
| vout_low_v | Lowest single-ended pad voltage, first two cases |
| vtail_min_v | Lowest common-source voltage of an active tap during the first two transients |
| vtail_static_v | Settled main common source at code 31 |
| driver_ma | Average current into VSS in the de-emphasis case, predrivers and IREF included |
| vb_ripple_mv | Peak-to-peak VB under PRBS7 |
| tail_gate_ripple_mv | Peak-to-peak gate of the largest main and post tail units under PRBS7, the worse of the two |
| tail_gate_ripple_ui_mv | The same, with each gate averaged over one UI first, the worse of the two |
| vtail_prbs_min_v | Lowest common-source voltage of the three taps under PRBS7 |
| cm_ripple_mvpp | Peak-to-peak pad common mode, (TXP + TXN) / 2, under PRBS7 |

The tail current follows its gate averaged over about a UI, so tail_gate_ripple_ui_mv is the figure that the decoupling is sized by. A millivolt on the gate moves the tail current by about 1.3 % at tt (VB moves by 0.78 mV for 1 % more IREF).

The measurements have known-answer tests in tests/test_decks.py and tests/test_driver_ripple.py, run by pytest with ngspice. The return loss lines of the bench are run on a load of 60 Ω and 200 fF a side in place of the driver (tests/cases/driver_rc_load.sp) and must give the analytic worst case to 0.01 dB. The whole bench is run at tt with POST and POSTB swapped at the driver, and deemphasis_db must come out below -3 dB. The PRBS7 lines of the bench drive twelve resistors beside the bench's CKD source. CKD must cross mid-rail at the first eight slot edges and be high in every even slot, and the input that a selector passes in each slot must carry that slot's bit of prbs7_bits of benches/prbs.py at the tap's lag, from a quarter UI before the slot to its end, with its complement beside it. The lone bit lines are run on known pad waveforms, a lone one of 0.1 V and of 0.25 V against a run settled at 0.2 V that overshoots to 0.3 V and to 0.22 V, and a lost one, and must give 0.5, 1.25 and −1. Without the run of ones they must fail. The ripple lines are run on known waveforms (a 3 mV VB ripple behind a 50 mV step before the window, a 20 mV gate spike of 4 ps that averages to 1 mV, and a 0.6 mV step held for 200 ps) with the two gates in both orders, and a missing tail gate must fail the run. The tap write lines have their own tests in tests/test_driver_code_step.py, on known pad waveforms of PRBS7 through three taps (tests/cases/driver_code_step_pad.sp). Each write has a written waveform and a reference waveform. Two writes that dip to 80 % for 1.2 ns and to 60 % for 0.6 ns, in both orders and with half the swing before the write, must give 60 % and 1.2 ns, each write its own figures, and a 2 % VB step of 1 ns must give 2 %. Writes with no dip must give 100 % and 0 ns, a reference at twice the swing must halve the swing read, and written UIs of random size on the reference's data edges must read as a dip. A dip that recovers from 70 % past the end of the span, as either write, must give its lowest swing and unsettled, and one that deepens past the span must give unmeasured. A missing TXN, a pad or a reference with no data, a reference half a UI late and a reference lost halfway through the span must fail. The PRBS7 tail and common-mode lines are run on known waveforms: a dip of each tail to 0.1 V before the window, which must be left out, dips to 0.18, 0.21 and 0.24 V inside it on different taps in either order, and pads that swing 0.2 V apart while both rise by 30 mV for 20 ps. They must give the lowest dip and 30 mV, and 0 mV for pads that swing apart about a fixed mean. A missing tail or TXN must fail the run.

## Sizing with junctions

Every device carries the junction rule of the junctions page, which adds 31 aF to each drain fin. The former 192-fin pairs put 2688 drain fins on each pad (fourteen units), and the bench's return loss fell to 10.3 dB at ss and 9.99 dB at ss with wires doubled (doc/failures/junction_return_loss.md). The pair devices were halved to 96 fins. That is as small as they can go while the static common source at main 31 stays at 0.24 V or more at ss, below which the tail units lose current fast (7 % from 0.3 V to 0.2 V at ss). The predriver shrank with the pairs. Its former output stage was an inverter with a pmos skew (12/7 fins), whose gates crossed at about 0.40 V at ss behind the real sel2, so the common source dipped to 0.104 V (0.112 V on 3621b57, Results with the inverter predriver). The make-before-break stage sizes the pull-up for speed, because the rising output now sets the predriver's delay. The falling output waits for it, so the differential crossing comes late in the rise. Its 20-fin pmos and the second stage's fast fall (6 nmos fins, 3 pmos fins, since the rise of that stage only has to come before the other output rises) bring the delay from the tap line to the gate crossing to 32.0 ps at ss, against 27.0 ps with the inverter stage and 36.5 ps with a first make-before-break stage of 12-fin devices and the former 4-fin second stage (doc/failures/predrv_make_before_break_delay.md). The input stage keeps its 2 fins, so the tap lines carry the same load. With 150 fF of pad at ss, the pad alone leaves 14.6 dB (14.1 dB with wires doubled), so the aim of 14 dB cannot be reached at ss by sizing.

## Tail gate decoupling

Each data edge moves the tap's common source, by up to 0.13 V down with the former inverter predriver and by up to 0.05 V with the make-before-break stage, and the drain-to-gate capacitance of the tail devices couples that onto their gates. Each tail unit therefore carries 24 fF·cscale from its gate to VSS and reaches VB through 2 kΩ·rscale per unit, a filter of about 48 ps, so that each gate first holds its own kicks. Behind the inverter predriver the gate ripple averaged over a UI was 0.83 to 1.30 mV (ff to ss with wires doubled), or at most about 1.7 % of the tail current, against 0.72 to 1.20 mV with the former gate-switched units (Tap writes). Behind the make-before-break stage and the former gate-switched units it was 0.31 to 0.35 mV. The kit has no capacitor device, so this is an ideal capacitor scaled by cscale, like the bias filter and the pad, and stands for a metal-finger capacitor over the tail array. A MOS capacitor was not used, because the gates sit at 0.35 to 0.39 V (ff to ss), near threshold, where its capacitance depends strongly on bias and corner, and its gate current would be taken from IREF.

The 53 tail units carry 1.27 pF of gate capacitors in all, and every one of them stays on VB whatever the codes. A lower gate resistor would share each unit's kicks with the whole line and pass the data edges to VB, and a higher one would leave a unit's own kick on its gate when its switch closes (doc/failures/tail_switch_gate_kick.md). With the former gate switch, a step from all codes zero to pre 1, main 22 and post 9 settled within 1 % in 43 ns at tt and 51 ns at ss (doc/failures/tail_gate_capacitor_settling.md). That step was not run again with the switch at the source.

## Tap writes

A tap write in MISSION changes the codes under live data, and the output must not dip. While a unit is off, its gate stays at VB with its capacitor charged, so a unit that turns on starts at once at its full current. The one disturbance left is the channel charge of the units that turn on. Their sources fall from where they floated, a few tenths of a volt under VB, to the switch's drop, and the charge is drawn through each device's gate-to-source capacitance from its gate. The 2 kΩ gate resistor shares that kick with the whole VB line within about a UI, where the units that turn off in the same write push back by about as much. The former DAC switched each gate between VB and VSS, so a unit that turned on charged its 24 fF from VB and every tap lost current for over 20 ns (Design review, Review of the standing specification, T3).

The driver bench checks two writes under PRBS7 at every corner, each in a written run that starts settled at the old codes:

| Write | Old codes (pre, main, post) | New codes |
|---|---|---|
| 1, the main DAC's major carry beside the lane's pre and post taps | 1, 15, 9 | 1, 16, 9 |
| 2, from the taps chosen at tt to those chosen at ss | 1, 22, 9 | 2, 21, 9 |

The drive is the bias ripple case's PRBS7, run for 97 UIs. Each write has two transients with the same drive. The written run starts from the operating point at the old codes, and the codes change at slot 32 with 20 ps linear edges, as a register output would. The run ends a span of 64 UIs (2.56 ns) after the write. The reference run holds the new codes from its own operating point on, so its UIs are the final levels. The swing of a UI is \|TXP − TXN\| at its middle, placed half a UI after a zero crossing of the pad taken before the write. Each UI of the span is compared with the same UI of the reference run, which carries the same data from the same start, so that neither the data pattern nor the start of the data passes for a dip. The UI in which the code edge falls still carries the old codes and is skipped.

A write is unreadable, and the bench prints unmeasured in place of its figures, when a UI of its reference is under 10 mV, when fewer than 62 UIs are read, as when the pad shows no data edge, or when the reference's first data edge lies more than a quarter UI from the written run's. A write still outside the band in the last UI of its span has no settling time. The bench then notes it in the log and prints unsettled for that write and for the worse of the two. If that last UI has also not risen by more than the band from the lowest UI, the dip may go on deepening past the span, and its swing is printed as unmeasured too.

The span is 64 UIs because the present design leaves the band for at most 0.15 ns (four UIs), with no UI outside it later in the former 24 ns window, and the former DAC's collapse to 1 % shows within its first nanosecond. A second operating point costs about as much as four UIs. A code move from the first write's new codes to the second write's old codes inside one transient would instead need a settling wait of its own, since the bias line recovers through the bias filter's 5 kΩ into its 200 fF and the 1.27 pF of tail gate capacitors, about 7 ns.

| Figure | Definition |
|---|---|
| code_step_min_swing_pct | Lowest swing of a UI after the write, in percent of the same UI's final swing, the worse of the two writes |
| code_step_settle_ns | Time from the start of the code edge to the end of the last UI whose swing is more than 2 % from its final value, the worse of the two writes (0 when no UI leaves the band, unsettled when the last UI of the span is outside it) |
| code_step_vb_move_pct | Largest distance of VB in the span from the mean of VB over the same UIs of the reference run, in percent of that mean, the worse of the two writes |

Each figure is also printed for each write with the suffix _w1 or _w2. The row driver_code_step_swing holds code_step_min_swing_pct at 90 % or more at every corner.

These figures come from the transistors (schematic netlists of the leaf cells, with the junction rule on every device) on revision 2fdeb1a, whose circuits are those of 6e3e15a, `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/cost_CORNER`, which also runs each corner with wires doubled:

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| code_step_min_swing_pct | 96.4 | 98.1 | 94.9 | 96.8 | 98.2 | 95.0 |
| code_step_settle_ns | 0.12 | 0 | 0.15 | 0.12 | 0 | 0.15 |
| code_step_vb_move_pct | 0.37 | 0.30 | 0.49 | 0.37 | 0.31 | 0.48 |
| code_step_min_swing_pct_w2 | 99.9 | 99.9 | 99.8 | 99.9 | 99.9 | 99.8 |
| code_step_settle_ns_w2 | 0 | 0 | 0 | 0 | 0 | 0 |
| code_step_vb_move_pct_w2 | 0.29 | 0.29 | 0.34 | 0.29 | 0.30 | 0.33 |

The major carry is the worse write at every corner, and the move from the tt to the ss taps never leaves the 2 % band. The dip of the major carry lasts three to four UIs.

The former schedule ran each write for 600 UIs (24 ns) and read its final levels from the pattern period after that, on revision 6e3e15a (`signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/drv_CORNER`, the same circuits). It gave a lowest swing of 96.2, 97.7 and 94.7 % at tt, ss and ff (96.5, 97.8 and 94.8 % with wires doubled), a settling time of 0.12, 0.13 and 0.15 ns, a VB move of 0.43, 0.41 and 0.53 % and 99.6 % for the second write. The present schedule reads the major carry 0.2 to 0.4 points higher, so at ss its lowest UI (98.1 %) now stays inside the 2 % band and its settling time reads 0. The former final levels came 25 ns after the start of the data, while the UIs that they judged came 1.3 to 2.6 ns after it. The reference run carries the same data from the same start as the UIs it judges, so whatever the start of the data still leaves on the pad cancels. The difference was not traced further.

The former DAC fails the row at every corner. The decks that signoff wrote for the runs of revision 2fdeb1a above (build/runs/cost_CORNER, wires at 1), with the tail_unit and bias cells of revision ebbde20 in place of the new ones and run with plain ngspice (transistors, study decks in the build folder, not kept, 64 to 68 CPU s each), gave:

| Figure, former DAC | tt | ss | ff |
|---|---|---|---|
| code_step_min_swing_pct (the major carry) | 1.04 | 1.04 | 0.23 |
| code_step_settle_ns (the major carry) | unsettled | unsettled | unsettled |
| code_step_vb_move_pct | 45.9 | 46.1 | 45.4 |
| code_step_min_swing_pct_w2 | 65.1 | 68.3 | 61.6 |
| code_step_settle_ns_w2 | unsettled | unsettled | unsettled |

Both writes were still outside the band when their spans closed, which the bench reports in its log. With the former schedule's 600-UI windows the same decks had given 1.07, 1.10 and 0.23 % for the major carry, which then settled after more than 24 ns at tt and ss and after 21.1 ns at ff, and 65.5, 69.2 and 61.7 % for the second write, which settled after 17.7, 18.9 and 15.6 ns. The swing of the UIs in which the main and post taps pull against each other is only 6 of the 26 units of current, so the share that those UIs keep falls further than the 9 % that the design review gave for the output as a whole.

The source switch moved the bench's other figures as below. The former DAC's figures come from study decks of revision 6e3e15a built in the same way, and at tt they equal those of `signoff sim signoff/bastap.toml driver --corner tt --out build/runs/base_tt` on revision ebbde20.

| Figure, former DAC / source switch | tt | ss | ff |
|---|---|---|---|
| return_loss_db | 13.34 / 13.34 | 12.29 / 12.28 | 14.05 / 14.06 |
| deemphasis_db | 22.96 / 23.11 | 22.27 / 22.18 | 23.12 / 23.26 |
| swing_mvppd | 378.2 / 376.2 | 378.1 / 380.9 | 368.5 / 365.8 |
| lone_bit_swing_ratio | 1.017 / 1.021 | 0.987 / 0.990 | 1.035 / 1.038 |
| vout_low_v | 0.491 / 0.490 | 0.458 / 0.457 | 0.533 / 0.533 |
| vtail_min_v | 0.135 / 0.135 | 0.104 / 0.106 | 0.194 / 0.193 |
| vtail_static_v | 0.295 / 0.296 | 0.243 / 0.242 | 0.352 / 0.352 |
| driver_ma | 8.22 / 8.19 | 7.87 / 7.93 | 8.45 / 8.40 |
| vb_ripple_mv | 0.65 / 1.35 | 0.58 / 1.55 | 0.72 / 1.32 |
| tail_gate_ripple_mv | 2.86 / 3.05 | 2.74 / 2.84 | 2.84 / 2.99 |
| tail_gate_ripple_ui_mv | 0.84 / 0.99 | 1.04 / 1.16 | 0.72 / 0.83 |
| predriver_power_uw | 707 / 707 | 621 / 621 | 831 / 831 |
| prbs_tail_ma | 7.87 / 7.84 | 7.51 / 7.58 | 8.09 / 8.04 |

The swing moved by under 1 %, the return loss by under 0.01 dB and de-emphasis by under 0.2 dB. The tail gate ripple over a UI rose by 11 to 19 %, and VB now ripples by 1.3 to 1.6 mV, 1.8 to 2.7 times as much, because the data edges reach VB through the 2 kΩ gate resistors. The tail current follows its own gate, not VB, so the gate figure is the one that counts, and 0.16 mV more of it at tt is about 0.2 % of tail current.

The tap write case is more than half of the bench's cost (Simulation cost).

The lane at ss with the source-switched DAC and pre 1, main 22 and post 9 (`signoff sim signoff/bastap.toml lane_chosen --corner ss --out build/runs/lane_ss` on revision 507f7de, transistors) made 0 errors in 128 bits, with an eye of 88.6 mV and 0.885 UI and 0.294 pJ/bit, at trim code 70. The last CI run (revision df6e65b) gave 0 errors, 88.4 mV, 0.859 UI and 0.292 pJ/bit at ss from the lane bench, with the taps that the model chose at ss, so the settings differ, but the slice still works with the new DAC. The lane was not run at tt or ff.

## Results

The present driver, with the source-switched tail units and the make-before-break predriver together, is judged in the CI run named in the datasheet's Results, which gives its return loss, de-emphasis, swing, tap writes, tail minimum, common-mode ripple and ripple at every corner. The tables of this section trace how each change moved the figures, on the revisions they name.

These figures come from the transistors (schematic netlists of the leaf cells, with the junction rule on every device) in the driver testbench. Each cell gives the figure of the former inverter output stage first, from `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/base_CORNER` on revision ebbde20 with the two PRBS7 lines of 36edb02 added to the bench, and then that of the make-before-break stage, from `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/drv_CORNER` on revision 36edb02. Each of these runs also runs its corner with wires doubled, and `signoff sim signoff/bastap.toml driver --corner ss --at wscale=2 --out build/runs/drv_ss_w2` gave the same figures at ss with wires doubled. The 10 dB return loss, the 8 dB de-emphasis and the 0.2 V of vtail_prbs_min_v at ss are the rows' limits. The common-mode ripple has an aim of 20 mVpp and no row.

| Figure, inverter / make-before-break | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| return_loss_db | 13.3 / 13.4 | 12.3 / 12.3 | 14.1 / 14.1 | 12.9 / 12.9 | 11.9 / 11.9 | 13.6 / 13.6 |
| deemphasis_db | 23.0 / 22.7 | 22.3 / 21.7 | 23.1 / 23.0 | 23.0 / 22.7 | 22.2 / 21.5 | 23.1 / 23.0 |
| swing_mvppd | 378 / 378 | 378 / 380 | 368 / 368 | 378 / 379 | 379 / 380 | 368 / 368 |
| lone_bit_swing_ratio | 1.017 / 1.093 | 0.987 / 1.026 | 1.035 / 1.146 | 1.012 / 1.083 | 0.981 / 1.011 | 1.029 / 1.137 |
| vout_low_v | 0.491 / 0.499 | 0.458 / 0.464 | 0.533 / 0.538 | 0.490 / 0.499 | 0.457 / 0.464 | 0.532 / 0.538 |
| vtail_min_v | 0.135 / 0.275 | 0.104 / 0.224 | 0.194 / 0.325 | 0.131 / 0.276 | 0.103 / 0.225 | 0.190 / 0.326 |
| vtail_static_v | 0.295 / 0.296 | 0.243 / 0.247 | 0.352 / 0.351 | 0.295 / 0.297 | 0.244 / 0.249 | 0.351 / 0.351 |
| driver_ma | 8.22 / 8.36 | 7.87 / 8.02 | 8.45 / 8.61 | 8.25 / 8.39 | 7.89 / 8.05 | 8.49 / 8.64 |
| vb_ripple_mv | 0.65 / 0.16 | 0.58 / 0.10 | 0.72 / 0.24 | 0.69 / 0.15 | 0.61 / 0.10 | 0.74 / 0.24 |
| tail_gate_ripple_mv | 2.86 / 1.35 | 2.74 / 1.01 | 2.84 / 1.84 | 3.01 / 1.25 | 2.84 / 0.93 | 2.89 / 1.60 |
| tail_gate_ripple_ui_mv | 0.84 / 0.33 | 1.04 / 0.35 | 0.72 / 0.32 | 0.95 / 0.32 | 1.20 / 0.34 | 0.79 / 0.31 |
| vtail_prbs_min_v | 0.185 / 0.306 | 0.135 / 0.261 | 0.250 / 0.352 | 0.176 / 0.307 | 0.131 / 0.262 | 0.249 / 0.353 |
| cm_ripple_mvpp | 63.4 / 23.8 | 54.0 / 13.7 | 67.4 / 31.0 | 64.0 / 22.7 | 53.9 / 13.1 | 66.9 / 29.8 |
| predriver_power_uw | 707 / 980 | 621 / 832 | 831 / 1172 | 815 / 1086 | 719 / 917 | 948 / 1291 |

The common source now stays at least 0.26 V under PRBS7 at ss, and the tail gates and VB ripple a quarter to a half as much as before. The common-mode ripple meets its aim at ss only (doc/failures/driver_common_mode_kick.md). The faster gate edges lift the lone bit above the settled level of the run by up to 15 % at ff, and the de-emphasis falls by 0.1 to 0.7 dB. The predriver draws 0.20 to 0.34 mW more, about 0.011 pJ/bit at 25 Gb/s and tt.

Study decks (copies of the deck of `signoff sim signoff/bastap.toml driver --corner CORNER` on ebbde20 with the predrv subcircuit replaced by the netlist of 36edb02, and the tap lines and pair gates written out, not kept) gave the crossing of the main pair's gates and the delay from the crossing of MAIN and MAINB to it, each the mean over the four MAIN edges of the de-emphasis transient:

| Figure, inverter / make-before-break | tt | ss | ff |
|---|---|---|---|
| Gate crossing (V) | 0.43 / 0.64 | 0.40 / 0.60 | 0.46 / 0.68 |
| Delay, tap line to gate crossing (ps) | 19.8 / 23.7 | 27.0 / 32.0 | 15.0 / 18.2 |

The delays of rising and falling data differ by 0.5 ps at most. The 4 to 5 ps of extra delay moves the pad's timing against the clock, and the lane's latency grew by about the same amount (below).

The transistor lane at the chosen codes (pre 1, main 22, post 9) was run on revision 36edb02 at ss with `signoff sim signoff/bastap.toml lane_chosen --corner ss --out build/runs/lane_ss`. At tt that command stopped in the model, which finds the trim code, on its check of the live far end against the superposition (159 µV of departure with 55 µV allowed, where ss gave 4.9 µV). The lane at tt was therefore run as `benches/lane.py --codes 1,22,9 --trim 69` with the environment that signoff gives it at tt (build/runs/lane_tt_trim), at the trim code that the stopped run had read back. The same was done at ss with the inverter stage put back into the lane's cells (`--trim 70`, build/runs/lane_ss_base), so that both stages are compared at the same codes. The figures are from the transistors. The CI figures are those of the sign-off run of df6e65b, whose lane chose pre 2, main 21 and post 9 at ss.

| Figure | tt, make-before-break | tt, CI | ss, make-before-break | ss, inverter | ss, CI |
|---|---|---|---|---|---|
| Errors in 128 bits | 0 | 0 | 0 | 0 | 0 |
| Eye height | 86.7 mV | 89.3 mV | 82.4 mV | 87.5 mV | 88.4 mV |
| Eye width | 0.892 UI | 0.886 UI | 0.908 UI | 0.885 UI | 0.859 UI |
| Latency from D to the pad | 29.52 UI | 29.40 UI | 24.21 UI | 24.07 UI | 24.07 UI |
| Energy | 0.337 pJ/bit | 0.326 pJ/bit | 0.302 pJ/bit | 0.291 pJ/bit | 0.292 pJ/bit |

The eye is 3 % lower at tt and 6 % lower at ss, and up to 0.02 UI wider. The model, on block simulations of the new predriver, sees the same loss at ss and chose pre 2, main 21 and post 9 there at 85.4 mV. Each data edge now switches the pair in two steps, first the rising gate and then the falling one, so the differential current takes longer to turn over (doc/failures/predrv_make_before_break_eye.md). The latency grew by 4.7 ps at tt and 5.6 ps at ss, as the predriver's delay did. The energy stays far below its limit of 1.8 pJ/bit.

The duty bench also runs the predriver. `signoff sim signoff/bastap.toml duty --corner ss --out build/runs/duty_ss` on 36edb02 met every duty row at ss: 1.13 ps of mismatch after trim at worst (0.95 ps in CI), 1.73 ps at three sigma (1.79 ps), 6.86 ps untrimmed (6.65 ps), 1.33 ps of pulse width distortion (1.24 ps), and 0.43 and 0.07 ps with the reference clock high 4 ps longer and shorter (0.17 and 0.08 ps), with lock codes of 70. It cost 938 CPU s, at most 64.3 s a seed. The duty bench was not run at tt or ff.

## Results with the inverter predriver

The figures below were measured with the former inverter output stage (12/7 fins) before the figures above.

These figures come from the transistors (schematic netlists of the leaf cells, with the junction rule on every device) in the driver testbench with the sel2 tap source, on revision 3621b57 with the changes of the lone bit note (doc/failures/driver_bench_tap_source.md), `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/drv_CORNER`, which also runs each corner with wires doubled. `signoff sim signoff/bastap.toml driver --corner ss --at wscale=2 --out build/runs/drv_ss_w2` gave the same figures at ss with wires doubled. The 10 dB return loss and 8 dB de-emphasis are the specification's limits.

| Figure | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| return_loss_db | 13.3 | 12.3 | 14.1 | 12.9 | 11.9 | 13.6 |
| deemphasis_db | 22.9 | 22.2 | 23.1 | 23.0 | 22.2 | 23.1 |
| swing_mvppd | 378 | 378 | 368 | 378 | 378 | 368 |
| lone_bit_swing_ratio | 1.019 | 0.990 | 1.038 | 1.014 | 0.980 | 1.030 |
| vout_low_v | 0.492 | 0.458 | 0.534 | 0.491 | 0.458 | 0.532 |
| vtail_min_v | 0.142 | 0.112 | 0.197 | 0.139 | 0.113 | 0.192 |
| vtail_static_v | 0.295 | 0.242 | 0.351 | 0.296 | 0.244 | 0.351 |
| driver_ma | 8.22 | 7.87 | 8.45 | 8.25 | 7.90 | 8.49 |
| vb_ripple_mv | 0.62 | 0.54 | 0.69 | 0.65 | 0.54 | 0.75 |
| tail_gate_ripple_mv | 2.85 | 2.64 | 2.78 | 2.86 | 2.67 | 2.95 |
| tail_gate_ripple_ui_mv | 0.81 | 1.01 | 0.68 | 0.90 | 1.24 | 0.79 |

With the former 4-fin stand-in for the selector, the bench gave the figures below where they differ. They are the figures that this page gave before (run folders build/runs/r5_CORNER), which `signoff sim signoff/bastap.toml driver --corner ss --at wscale=2 --out build/runs/drv_before_ss_w2` repeats on 3621b57 at ss with wires doubled. The lone bit ratios come from copies of that bench's deck with the ratio added (study decks, not kept). Return loss did not move, and the swing moved by 0.1 % at most.

| Figure, 4-fin stand-in | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| deemphasis_db | 22.9 | 22.1 | 23.1 | 22.9 | 22.0 | 23.1 |
| lone_bit_swing_ratio | 1.035 | 1.007 | 1.053 | 1.028 | 0.576 | 1.043 |
| vout_low_v | 0.495 | 0.461 | 0.536 | 0.496 | 0.462 | 0.535 |
| vtail_min_v | 0.170 | 0.149 | 0.216 | 0.170 | 0.156 | 0.209 |
| vtail_static_v | 0.295 | 0.241 | 0.351 | 0.296 | 0.242 | 0.351 |
| driver_ma | 8.23 | 7.90 | 8.46 | 8.26 | 7.92 | 8.49 |
| vb_ripple_mv | 0.50 | 0.34 | 0.61 | 0.44 | 0.20 | 0.62 |
| tail_gate_ripple_mv | 2.45 | 2.04 | 2.55 | 2.53 | 2.22 | 2.70 |
| tail_gate_ripple_ui_mv | 0.68 | 0.75 | 0.62 | 0.76 | 0.64 | 0.69 |

The real selector lifts the tap to 0.87 of the rail within a lone UI at ss with wires doubled, where the stand-in reached 0.71, so the isolated bit now reaches the pad (doc/failures/driver_bench_tap_source.md). Its rising and falling tap edges are also closer to each other than the stand-in's, so the pair gates cross lower and the common source dips 0.02 to 0.04 V further at each edge. The tail gates and VB ripple more for the same reason.

Before the junction rule, with 192-fin pairs and no gate capacitors, the bench gave 14.0, 12.9 and 14.8 dB of return loss at tt, ss and ff (12.5 dB at ss with wires doubled), 23.3, 22.8 and 23.5 dB of de-emphasis, 387, 388 and 375 mVppd of swing and a vtail_min_v of 0.159, 0.146 and 0.209 V. The junctions alone took the return loss to 11.2, 10.3 and 12.0 dB (9.99 dB at ss with wires doubled).

The swing at main 31 implies a main tail current of 7.57 mA at tt, 7.22 mA at ss and 7.78 mA at ff, against 7.75 mA nominal, so the smaller pairs cost 2 to 3 % of swing through the lower common source. The short dip of the common source to vtail_min_v lasts a few picoseconds at each edge, and the static value is what keeps the tail in saturation. The ideal de-emphasis of main 17 with post 15 is 24.1 dB. Under the same PRBS7 without the gate capacitors, VB rippled by 3.3 mV and the tail gates by 28 mV peak to peak (7.6 mV over a UI) at tt.

## Reference current spread

IREF has a stated spread of ±10 %. The testbench takes irefscale, and `signoff sim signoff/bastap.toml driver --corner CORNER --at irefscale=0.9,1.1 --at wscale=1 --out build/runs/iref_CORNER` runs both ends (transistors). These runs were made with the former 4-fin stand-in for the selector and were not repeated with sel2, so their vtail_min_v and ripple figures read as those of the stand-in in Results with the inverter predriver:

| Figure | tt, 0.9 | tt, 1.1 | ss, 0.9 | ss, 1.1 | ff, 0.9 | ff, 1.1 |
|---|---|---|---|---|---|---|
| return_loss_db | 13.4 | 13.3 | 12.3 | 12.3 | 14.1 | 14.0 |
| deemphasis_db | 23.0 | 22.8 | 22.4 | 21.8 | 23.1 | 23.0 |
| swing_mvppd | 343 | 413 | 344 | 410 | 334 | 403 |
| vtail_min_v | 0.181 | 0.161 | 0.157 | 0.142 | 0.229 | 0.204 |
| vtail_static_v | 0.307 | 0.284 | 0.255 | 0.227 | 0.361 | 0.342 |
| driver_ma | 7.48 | 8.97 | 7.19 | 8.58 | 7.68 | 9.23 |
| vb_ripple_mv | 0.48 | 0.52 | 0.34 | 0.34 | 0.59 | 0.64 |
| tail_gate_ripple_ui_mv | 0.63 | 0.73 | 0.71 | 0.80 | 0.58 | 0.67 |

The swing follows IREF to within 1 %, and return loss and de-emphasis hardly move. At 1.1 and ss the common source dips to 0.142 V and sits at 0.227 V at main 31, the lowest headroom of all the runs. At 1.1 the total current at full codes exceeds 8 mA by the same 10 %.

## Simulation cost

The PRBS7 case costs more than the rest of the bench together. The ngspice CPU seconds of one run (user time from `/usr/bin/time`, from single runs and from the pairs that signoff runs at once, while other simulations shared the machine) were:

| Bench | tt | ss | ff |
|---|---|---|---|
| Before (192-fin pairs, no junctions, two cases) | 8.5 | 11.2 | 9.8 |
| Three cases, 4-fin stand-in | 24 to 33 | 24 to 31 | 20 to 33 |
| Three cases, sel2 tap source | 58 | 40 to 48 | 50 |
| Three cases, sel2 tap source, a later session, inverter predriver | 24 | 23 | 30 |
| Three cases, the same session, make-before-break predriver | 27 | 28 | 27 |
| Four cases, tap writes of 600-UI windows, inverter predriver | 163 | 152 | 167 |
| Four cases, tap writes of 64-UI spans with reference runs, inverter predriver | 56 | 54 | 58 |

The range of the figures comes from repeated runs under different loads of the machine. The sel2 figures are the mean of the pair that `--corner CORNER` runs (build/runs/drv_CORNER) and, at ss, the single run at ss with wires doubled (48 s, build/runs/drv_ss_w2), where the stand-in bench took 24 s in the same session (build/runs/drv_before_ss_w2). The three selectors and their twelve input inverters about double the bench's cost. The four-case figures are the means of the pairs of revision 6e3e15a (build/runs/drv_CORNER), and the single run at ss with wires doubled took 165 s (build/runs/drv_ss_w2). Before the tap writes were added, the pair at tt took 47.8 s in all on revision ebbde20 (build/runs/base_tt), so the former tap write case cost about 140 CPU s a run, about 70 s for each of its two transients of 760 UIs. The present case runs four transients of 97 UIs. Its figures are the means of the pairs of revision 2fdeb1a (build/runs/cost_CORNER), and the case now costs about 32 CPU s a run at tt, 23 % of the former case. CI runs the bench six times (tt, ss and ff, each also with wires doubled), so it costs about 5.6 CPU minutes, about 10.5 fewer than with the former case. The two rows of the later session are half of each pair that `--corner CORNER` ran for build/runs/base_CORNER and build/runs/drv_CORNER on revisions ebbde20 and 36edb02, so the make-before-break stage and its two PRBS7 lines leave the cost of the three cases as it was.

## Lane

The lane at ss with the new driver, still with the former 10 kΩ bias filter (`signoff sim signoff/bastap.toml lane --corner ss --at wscale=1 --out build/runs/lane_ss`, transistors), made 13 errors in 128 bits at every setting, so it gives no eye height, eye width or model agreement. The far-end waveform itself is clean, and the errors come from the crossing of serializer rank 3 into ffe_delay, which the junctions on every device slow down. The crossing bench at ss (`signoff sim signoff/bastap.toml crossing --corner ss`) gives an L1O setup of −8.1 ps and 7 order errors both with this driver and with the former driver and the junction rule alone, so the driver change does not cause it. The lane's energy at ss was 0.259 pJ/bit (0.266 before), and the model still chose pre 1, main 22 and post 9, with a main tail current of 7.14 mA at full code.

Because the driver change is large, the lane was also run at tt (`signoff sim signoff/bastap.toml lane --corner tt --at wscale=1 --out build/runs/lane_tt`, transistors against the model). There the crossing holds, and every lane row is met:

| Setting (pre, main, post) | Errors in 128 bits | Eye height, transistors / model | Eye width |
|---|---|---|---|
| 1, 22, 9 (chosen) | 0 | 87.5 / 90.7 mV | 0.887 UI |
| 0, 22, 10 | 0 | 85.8 / 89.9 mV | 0.870 UI |
| 2, 20, 8 | 0 | 83.3 / 85.3 mV | 0.863 UI |

The model agrees within 4.8 % (4.1 % before), the energy is 0.290 pJ/bit (0.294 before) and the lane cost 1.38 CPU s a UI. With the final driver the model bench (`signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/model_CORNER`, model on block simulations of the transistors) gives a far-end eye of 90.7, 89.9 and 88.5 mV at tt, ss and ff (93.5, 91.6 and 91.1 mV before) and a bathtub width of 0.783, 0.749 and 0.782 UI. At ss it now chooses pre 2, main 21 and post 9, and at tt and ff still pre 1, main 22 and post 9. The eye at tt is 3.7 mV (4 %) lower than the 91.2 mV before. The smaller pairs lose 2 % of swing, and the rest of the difference was not traced.

## Limitations

Mismatch was not simulated, and neither was noise. The pre tap runs at code 0 in the step cases, and at codes 1 and 2 only in the PRBS7 and tap write cases. Its transient behaviour is expected to match that of the post tap, which is built from the same cells. The selectors' inputs come from inverters sized as a latch output, not from latch_hr itself, and CKD from a bench source, not from ck_delay. A lone UI is settled by the selector's output stage, and the lone bit moved by under 0.01 between CKD edges of 10 and 19 ps at ss with wires doubled (study decks, not kept). The common source stays above 0.26 V at ss under PRBS7, and the row driver_tail_min holds it. The pad's common-mode ripple is 23.8 mVpp at tt and 31.0 mVpp at ff, above its aim of 20 mVpp (doc/failures/driver_common_mode_kick.md). The aim of 14 dB of return loss is met at ff only, because the 150 fF pad alone leaves 14.6 dB at ss. The tap write case checks two writes, the major carry of the main DAC and the move from the tt to the ss taps. Other writes, such as one that turns on many units and none off, were not run; with no unit turning off, the kicks of the units that turn on are not offset. The lane bench runs the driver behind the real ffe_delay and into the channel (see the lane page).
