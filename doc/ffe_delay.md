# ffe_delay

The delay stage turns the even and odd 12.5 Gb/s streams (E, O) from the serializer into the three 25 Gb/s taps of the FFE, pre, main and post, each with its complement. The taps are exactly 1 UI (40 ps) apart. No latch or clock in the stage runs at 25 GHz: seven half-rate latches delay the two streams, and three half-rate 2:1 selectors interleave them. All of them run on a delayed copy of the clock, which lets the stage capture the serializer outputs at every corner. Every cell is static CMOS and swings rail to rail.

## Design

### Delayed clock (ck_delay)

Every latch and selector runs on CKD and CKBD, which ck_delay makes from CK and CKB with two inverters per phase. The first inverter of each phase (17 fins p, 12 fins n) sets most of the delay. It is about four times the size of the first cut, so its share of the random duty error halves, and a 7 fF·cscale capacitor on its output sets the delay. The capacitor was 4.5 fF until the rank 3 fix, and the larger value moves the capture window of L1E and L1O later (see Crossing from the serializer). It cannot grow much further: with 8 fF the short CKD phase at trim code 127 at ss became a runt that the duty replica no longer followed. The second inverter (24 fins p, 17 fins n) drives the eleven clock pins and the local wire. A pair of 2-fin cross-coupled inverters between CKD and CKBD pulls their crossings together, and a 1-fin inverter makes SWAPB for the duty replica.

The crossing bench measures the delay from the CK rise to the CKD rise with the whole stage, its clock and its loads.

| CK rise to CKD rise (ps), crossing bench | tt | ss | ff |
|---|---|---|---|
| wscale 1 | 20.6 | 28.5 | 14.7 |
| wscale 2 | 23.4 | 31.8 | 16.7 |

With 8-fin latches, the rising and falling delays agreed within 0.06 ps at every corner (a 1 ns transient of clkgen, ffe_delay and the detector at code 64, not kept as a bench). They were not measured again with the 16-fin latches. The duty bench at ss covers their effect on the UI mismatch.

The whole stage moves with CKD, so the taps keep their 1 UI spacing and leave the stage one CK to CKD delay later.

### Duty replica

A fourth sel2 on the same CKD and CKBD wire passes SWAPB while CKD is high and SWAP while it is low, so its output DY is a 12.5 GHz square wave that carries the duty error of CKD as the tap selectors see it. DY and DYB leave the stage for the duty detector (see the duty page).

### Latch (latch_hr)

The latch is transparent while CK is high. An inverter on D drives a transmission gate into the storage node QB, an inverter makes Q, and a clocked inverter from Q back into QB holds the state while CK is low. You get the transparent-low latch by swapping CK and CKB at the instance. The input inverter, the transmission gate and the Q inverter have 16 fins each. At ss with doubled wires E and O reach L1E and L1O at about the time they open, so the delay from the opening clock edge to Q sets the L1E setup there. The 16-fin devices (8 fins before) raised that setup by 7 ps in the attempts recorded in the failure note Rank 3 into ffe_delay misses at ss with doubled wires.

QB is the storage node itself, so it is one stage from D and Q is two. Load QB with no more than one selector input, because every femtofarad on it slows the latch and weakens the hold.

### Selector (sel2)

Y follows A while CK is high and B while CK is low. Each input goes through its own inverter and a transmission gate onto an internal node, and an 8-fin inverter drives the tap line. YB is built the same way from AB and BB. A pair of weak cross-coupled inverters between Y and YB pulls their crossings together.

A selector only switches on a CK edge, because the latch it reads is stable for the whole phase in which it is selected. The clock-to-tap delay therefore sets the tap timing, and it is the same for all three selectors as long as CKD and CKBD reach them through one balanced wire.

### Latch and selector timing

E and O change together, 33 to 74 ps after CK rises (ff to ss with doubled wires). Both enter through latches that close on the same rising edge of CKD. In the tables below, CK stands for CKD.

| Latch | Transparent while | Input | Read by |
|---|---|---|---|
| L1E | CK low | E | PRE while CK is high |
| L1O | CK low | O | L2O only |
| L2E | CK high | L1E | MAIN while CK is low |
| L2O | CK high | L1O | PRE while CK is low |
| L3E | CK low | L2E | POST while CK is high |
| L3O | CK low | L2O | MAIN while CK is high |
| L4O | CK high | L3O | POST while CK is low |

An even bit launched on E after rising edge n and the odd bit launched with it appear as follows, where T is the 80 ps CK period.

| Tap | Even bit | Odd bit |
|---|---|---|
| PRE | edge n+1, CK high | edge n+1 + T/2, CK low |
| MAIN | edge n+1 + T/2, CK low | edge n+2, CK high |
| POST | edge n+2, CK high | edge n+2 + T/2, CK low |

Each slot starts one clock-to-tap delay after the CK edge named in the table. The even bit is sent first.

## Ports

| Port | Direction | Description |
|---|---|---|
| E, O | in | Even and odd 12.5 Gb/s streams from the serializer |
| CK, CKB | in | 12.5 GHz clock, rail to rail |
| SWAP | in | Static, swaps the replica's inputs for the second duty lock |
| PRE, PREB | out | Pre tap and its complement |
| MAIN, MAINB | out | Main tap, 1 UI after pre |
| POST, POSTB | out | Post tap, 1 UI after main |
| DY, DYB | out | Duty replica and its complement, to the duty detector |
| VDD, VSS | supply | 0.7 V |

The subcircuits are:

```
.subckt ffe_delay E O CK CKB SWAP PRE PREB MAIN MAINB POST POSTB DY DYB VDD VSS
.subckt latch_hr D CK CKB Q QB VDD VSS
.subckt sel2 A B AB BB CK CKB Y YB VDD VSS
.subckt ck_delay CK CKB SWAP CKD CKBD SWAPB VDD VSS
```

The replica's AB and BB are the complements of its A and B (SWAP and SWAPB).

## Loads

Every net that a leaf cell drives carries cwire·wscale. The level adds 0.8 fF·wscale on every latch output that leaves a latch (about 4 µm), 3.2 fF·wscale on each of CKD and CKBD (16 µm to the eleven cells), and 0.4 fF·wscale on CK and CKB for the 2 µm lead to ck_delay. The top level adds the CK spine and the 10 µm tap lines.

A transient at tt gives a latch D input of 0.47 fF and a clock load of the whole stage, local wire included, of 7.4 fF on one phase and 6.3 fF on the other. That load now sits on CKD and CKBD. The two phases differ because four latches are transparent on one phase and three on the other. The load that CK and CKB now see is the first inverter of ck_delay and its lead, which has not been measured.

## Testbench

benches/ffe_delay.sp drives CK and CKB with 10 ps PULSE edges through 100 Ω each, plus 4 fF·wscale of spine. E and O carry the two halves of PRBS7 (x^7 + x^6 + 1, even bits on E) with 10 ps PWL edges through 100 Ω and 2 fF·wscale of wire. They change tlaunch after CK rises, 40 ps by default. Each tap line carries 2 fF·wscale of wire and the real ffe_driver (spice/ffe_driver.sp), so every tap sees the predriver inputs that it drives in the lane. The driver runs on its own supply with the chosen codes tied (pre 1, main 22, post 9) and IREF at 50 µA, and its pads carry their 30 µm leads and the 50 Ω line to VDD, as in the driver bench. DY and DYB carry 4 fF·wscale of wire and duty_rc, with SWAP clear. The block has its own supply, so the power includes the tap lines but neither the driver nor the bench sources.

The bench places every tap slot from the rising CKD inside the block (v(xdut.ckd)), measured in each run, because CK to PRE is more than half a UI with ck_delay in the stage. A first run of 66 CK cycles gives the main figures. Twelve short runs (20 cycles) then search the launch delay by bisection, six below 40 ps and six above, to a resolution of 1 ps. A launch passes when no bit is wrong and the tap skew stays within 2 ps of that of the first run. The 2 ps allowance catches an L1E output that arrives after CK rises and delays the PRE edge, before any bit is lost.

Run it with a signoff configuration whose library lists latch_hr and sel2 as schematic cells:

```
signoff sim CONFIG ffe_delay --corner tt
```

| Figure | Meaning |
|---|---|
| order_errors | Wrong bits of PRE, MAIN and POST, sampled 20 ps plus the mean CKD to PRE delay after each CKD edge, with MAIN one UI after PRE and POST one UI after MAIN |
| bits_compared | Bits sampled in the first run, 119 per tap |
| tap_skew_ps | Worst deviation from 40 ps of the MAIN minus PRE and POST minus MAIN crossing times, over every transition |
| complement_skew_ps | Worst difference between the VDD/2 crossings of a tap and its complement |
| tap_jitter_ps | Spread of the clock-to-tap delay over all transitions and taps |
| clock_to_tap_ps | Mean delay from the CK crossing to the PRE crossing |
| ckd_delay_ps | CK rise to CKD rise |
| ckd_to_pre_ps | Mean delay from the CKD crossing to the PRE crossing |
| pre_offset_ps, main_offset_ps, post_offset_ps | Mean clock-to-tap delay of each tap less the mean of the three, over every transition of the first run. The three taps share CKD, so this is each tap's distance from its ideal place, and a positive value means late |
| tap_offset_max_ps | Largest magnitude of the three offsets |
| entry_hold_ps | Earliest passing change of E and O after the closing CKD rise of L1, at the block pins (negative means before the edge) |
| entry_setup_ps | Time between the latest passing change of E and O and the next closing CKD rise, at the block pins |
| entry_hold_margin_ps, entry_setup_margin_ps | Distance of the window edges from the 40 ps launch |
| power_uw, energy_fj_per_bit | Mean power of VDD over 51 cycles, and the same per bit at 25 Gb/s |

## Results

All figures come from transistors (schematic netlists of the leaf cells with the ffe_delay and ffe_driver levels, junction areas included), from bench ffe_delay run with `signoff sim signoff/bastap.toml ffe_delay --corner CORNER --at wscale=W` in run folders build/runs/f4_fd_CORNER (and f4_fd_ss_w2). They were run with the driver's equal tap loads, in which every tap line carries eight and a half predriver units of input load, and with the 16-fin latch_hr and the 7 fF ck_delay load. The first column is an earlier run at tt, before the equal loads, with 8-fin latches and the 4.5 fF load (build/runs/fd_before_tt), when MAIN carried eight predriver units, POST four and PRE two.

| Figure | tt, unequal loads | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|---|
| order_errors | 0 | 0 | 0 | 0 | 0 |
| bits_compared | 357 | 357 | 357 | 357 | 357 |
| pre_offset_ps | -0.76 | 0.00 | 0.01 | -0.00 | -0.03 |
| main_offset_ps | 0.94 | 0.02 | 0.01 | 0.02 | 0.06 |
| post_offset_ps | -0.19 | -0.02 | -0.02 | -0.02 | -0.03 |
| tap_offset_max_ps | 0.94 | 0.02 | 0.02 | 0.02 | 0.06 |
| tap_skew_ps | 1.85 | 0.21 | 0.28 | 0.18 | 0.77 |
| complement_skew_ps | 0.37 | 0.42 | 1.38 | 0.15 | 1.97 |
| tap_jitter_ps | 2.23 | 0.70 | 3.27 | 0.28 | 9.74 |
| clock_to_tap_ps | 35.8 | 41.7 | 55.5 | 31.6 | 63.3 |
| ckd_delay_ps | 16.4 | 19.8 | 26.4 | 14.7 | 28.7 |
| ckd_to_pre_ps | 18.9 | 21.3 | 28.5 | 16.3 | 33.6 |
| entry_hold_ps | -11.7 | -11.0 | -13.7 | -9.0 | -14.2 |
| entry_setup_ps | 16.7 | 15.0 | 18.7 | 11.0 | 22.1 |
| entry_hold_margin_ps | 35 | 31 | 27 | 34 | 25 |
| entry_setup_margin_ps | 40 | 45 | 48 | 44 | 47 |
| power_uw | 610 | 734 | 633 | 862 | 734 |
| energy_fj_per_bit | 24.4 | 29.4 | 25.3 | 34.5 | 29.4 |
| CPU seconds | 271 (wall) | 256 | 245 | 246 | 239 |

With unequal loads MAIN came 1.7 ps after PRE at tt, and POST 0.6 ps after it. With the equal loads every tap sits within 0.06 ps of its ideal place in every run, against the aim of 0.5 ps. The power is that of the block's own supply, which now charges the real predriver inputs on the tap lines. The tap jitter of 9.7 ps at ss with doubled wires is the spread of all clock-to-tap delays, rising and falling edges of all three taps together. It was not broken down further, and the tap skew there, taken transition by transition, stays at 0.77 ps.

At ss the clock-to-tap delay is more than half a CK period, which is why the bench places the slots from CKD. A bench that places them from CK accepts a tap edge only up to 45 ps after the CK edge and starts its search 5 ps after it, so at ss it would count late edges as missing or take the edge of the previous bit for the current one.

## Crossing from the serializer

E and O leave serializer rank 3 one divider delay plus one mux delay after CK rises. An A slot starts at a falling edge of C2 and a B slot at a rising edge. L1E and L1O close on the next CKD rise, and PRE reads L1E as soon as CKD is high, so the output of L1E must also settle before that rise. The timing budget asks for 15 ps of setup and hold at tt, ss and ff, each with wscale 1 and 2.

Two limits meet at ss with doubled wires. The latest change of E must reach L1E early enough, and because L1E only opens on the CKD fall, 40 ps before it closes, its own delay from that opening edge to Q must leave 15 ps as well. At ff the earliest change must still come 15 ps after the CKD rise that closed the latch on the bit before. The rank 3 fix therefore brings the four edges of E and O and the two edges of C2 close together, so that the latest edge at ss is not a different edge from the earliest one at ff, makes latch_hr faster from its clock, and then sets CKD to share the remaining room between the ss setup and the ff hold. The cells are described in the serializer and clock generator user guides, and each attempt is recorded in the failure note Rank 3 into ffe_delay misses at ss with doubled wires.

### Crossing testbench

benches/crossing.sp contains the real clkgen, rank 3 as two mux2_tspc cells on C2, rank 2 as four mux2_latch cells on C4, this stage and the real ffe_driver (pre 2, main 22, post 8, IREF 50 µA and a 50 Ω line to VDD per side). The wiring and the wire loads follow the top level, with 2 fF·wscale on each of E and O for the 10 µm leads. The pad clock swings 0 to VDD per side with 10 ps edges (20 to 80 %) through 50 Ω, and the trim code is held at 64. The replica's outputs load the duty detector, whose StrongARM runs on the real WCK.

The rank 2 inputs come from eight PWL sources with 10 ps edges through 200 Ω. They change one stage 3 delay plus 20 ps after each C4 rise, as rank 1 would. The dividers start in a phase that only the simulation tells, so a short first run finds the C4 phase and the main run places the sources after it (rank1_launch_ps shows where they landed). The sources carry a 48-bit sequence that repeats every 1.92 ns, in which E and O together make every combination of rise, fall and no change in both A and B slots. The run starts from zero volts with uic and a 100 ps supply ramp, and the bench times the 24 CK cycles from 1.25 ns, one period of the sequence, at the pins of this stage. Every crossing is taken at VDD/2, and every figure is the worst over the cycles.

Every setup and hold is taken against the rising CKD inside the stage (v(xdly.ckd)), which closes L1E and L1O. The changes of E and O that CK rise n launches are those between the C2 edge that follows it and the next C2 edge. They are timed against the CKD rise that follows CK rise n+1, whether they reach the stage before it or after it. A change that misses its edge therefore gives a negative setup and is never taken as a hold against the next edge.

| Figure | Meaning |
|---|---|
| e_setup_ps, o_setup_ps | Closing CKD rise minus the last E (O) crossing of the cycle |
| e_hold_ps, o_hold_ps | First E (O) crossing of the cycle minus the CKD rise before the closing one |
| l1e_setup_ps, l1o_setup_ps | Closing CKD rise minus the crossing of the L1E (L1O) output that the change caused, over the changes that the latch passed before CKD fell again |
| entry_setup_ps, entry_hold_ps | Worst of the four setups, and of the two holds |
| a_slot_setup_ps, b_slot_setup_ps | Worst pin or L1 setup over the A slots, and over the B slots |
| l1_missed | E and O changes that L1E or L1O did not pass until it opened again |
| order_errors | Wrong PRE bits of 48 (bits_compared), sampled mid-UI with the even bit in the CKD-high slot, at the best alignment to the sent sequence |
| ckd_delay_ps | Mean CK rise to CKD rise |
| ckd_to_pre_ps | Mean delay from both CKD edges to the PRE crossing, which places the samples |

A swapped pair or a slip of one UI gives 18 order errors at every alignment.

### Crossing results

All figures come from transistors (schematic netlists of every leaf cell in the bench, with the junction areas) in bench crossing, with the trim at code 64 and the replica and duty detector on CKD and DY. Each run is `signoff sim signoff/bastap.toml crossing --corner CORNER --at wscale=W`, in run folders build/runs/f5_cr_CORNER_wW. CPU seconds are user plus system time of the whole command.

| Figure | tt | ss | ff | tt, wscale 2 | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|---|
| CK to CKD delay, ckd_delay_ps | 20.6 | 28.5 | 14.7 | 23.4 | 31.8 | 16.7 |
| E pin setup, e_setup_ps | 52.4 | 44.9 | 57.0 | 49.5 | 40.2 | 54.9 |
| O pin setup, o_setup_ps | 52.2 | 43.7 | 56.9 | 49.2 | 37.8 | 54.9 |
| L1E setup, l1e_setup_ps | 28.8 | 23.4 | 31.6 | 25.6 | 15.6 | 29.3 |
| L1O setup, l1o_setup_ps | 30.5 | 23.5 | 32.7 | 28.3 | 15.6 | 31.2 |
| A slot setup, a_slot_setup_ps | 29.1 | 23.4 | 31.7 | 25.8 | 15.6 | 29.5 |
| B slot setup, b_slot_setup_ps | 28.8 | 23.4 | 31.6 | 25.6 | 15.6 | 29.3 |
| Entry hold, entry_hold_ps | 23.2 | 29.8 | 18.9 | 27.1 | 35.8 | 21.6 |
| l1_missed | 0 | 0 | 0 | 0 | 0 | 0 |
| order_errors, of 48 | 0 | 0 | 0 | 0 | 0 | 0 |
| CKD to PRE, ckd_to_pre_ps | 20.9 | 27.7 | 16.0 | 25.3 | 32.4 | 19.3 |
| CPU seconds | 135 | 131 | 159 | 138 | 134 | 140 |

Every run keeps at least 15 ps of setup and hold, with no missed change and no wrong bit. The tightest figures are the L1E setup at ss with doubled wires (15.6 ps, with L1O and the A slot at 15.6 ps too) and the hold at ff (18.9 ps). Against the design before the fix, run the same way with the junction areas (build/runs/m_cr_ss_w2 and m_cr_ff), the B slot setup at ss with doubled wires moved from -6.7 ps to 15.6 ps. Of those 22.3 ps, 18.2 ps come from the L1E output settling earlier after CK and 4.1 ps from the later CKD. The hold at ff went from 22.6 ps to 18.9 ps. Before the junction areas the same B slot setup was -16.3 ps with 2 of 48 bits wrong.

In the run at ff with wires at 1 the dividers started in a different phase in the main run than in the short run that places the rank 1 sources, so the bench printed its warning and the sources landed 0.4 ps before the C4 rise instead of about 42 ps after it (rank1_launch_ps = -0.4). Rank 2 still passed every bit (no wrong PRE bit), and the figures above time rank 3, whose edges follow C2 alone.

The known answers below were checked at tt on private copies of the deck:

- E and O were driven from PULSE sources through 100 Ω, with every E change placed 30 ps after a CKD rise and every O change 85 ps after one, 5 ps past the next closing edge. The deck reported an E setup of 49.6 ps and a hold of 30.3 ps, an O setup of -5.4 ps, and all 24 O changes in l1_missed. The few tenths of a picosecond are the RC delay from the sources to the pins.
- The rank 1 launch was moved 10 ps later and E and O were swapped at the stage. rank1_launch_ps moved by 10.0 ps and every setup and hold stayed within 0.3 ps, because rank 2 retimes the data on C4. order_errors was 18, the figure for a swapped pair.

### Lane and duty with the fix

The lane bench at ss with doubled wires (`signoff sim signoff/bastap.toml lane --corner ss --at wscale=2`) stops before its transistor run, in the model's duty characterization. At trim code 127 CK itself no longer falls below 0.14 V there, so CKD and DY stop toggling, and this happens with the former timing cells as well. The transistor lane at the chosen codes was run instead through bench lane_chosen, which runs benches/lane.py with `--codes 1,22,9` and no model (`signoff sim signoff/bastap.toml lane_chosen --corner ss --at wscale=2`, run folder build/runs/f5_lane_chosen_ss_w2, transistors).

| Figure, lane at the chosen codes, 128 bits of PRBS7 | ss, wscale 2 |
|---|---|
| errors | 0 |
| eye_height_mv | 44.4 |
| eye_width_ui | 0.699 |
| energy_pj (per bit) | 0.275 |
| rank0_setup_ps / rank0_hold_ps | 312.4 / 322.9 |
| cpu_s_per_bit | 1.23 |
| CPU seconds of the run | 325 |

Before the fix and the junction areas the lane bench made 2 errors in this case, with a closed eye (-23.0 mV). The eye is now open but 44.4 mV is short of the 55 mV aimed at for this case. The crossing does not limit it (no bit is wrong and every crossing keeps 15 ps), and the eye height at this setting depends on the driver and the pad loads, which were not studied here.

The clock buffer, the trim and sel2 were sized again for the junction areas after these runs (duty page). CKD then toggles at trim code 127 at ss with doubled wires, with a low phase of about 24 ps that the replica no longer follows, so the model bench reads the replica at the nominal code alone, which is all the model takes from it. On revision 418ae0d the lane bench at ss with doubled wires (`signoff sim signoff/bastap.toml lane --corner ss --at wscale=2`, transistors) makes no error in 128 bits, with an eye of 71.6 mV and 0.857 UI at the chosen codes 1, 22, 9, so the 55 mV aim is met there. Which change raised the eye from 44.4 mV was not traced.

The duty bench at ss (`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss`, run folder build/runs/f5_duty_ss, transistors with threshold mismatch, 16 seeds) no longer meets the duty row with the fix.

| Figure, duty bench at ss | with the fix | junction areas alone | before the junction areas |
|---|---|---|---|
| mismatch_trimmed_ps, worst of 16 seeds (at most 3 ps) | 6.40 | 4.58 | 2.27 |
| mismatch_untrimmed_ps | 12.44 | 9.51 | 5.15 |
| pulse_width_distortion_ps | 3.13 | 3.20 | 2.34 |
| cpu_s_per_seed_mean / max | 91.8 / 138.1 | 93 (mean) | 64 / 70 |

The junction areas alone already broke the row (the failure note Duty mismatch at ss after the junctions), and the fix made it worse. The duty path was then sized again (duty page), and the CI run of the merged design meets the row at every corner (README). Seven of the 16 seeds end above 3 ps after the trim, and several of them end further from zero than they started (seed 8 from -1.49 ps to 6.40 ps), so the replica no longer shows the duty error that the tap selectors see. The 16-fin latches and the 7 fF load both act on CKD and CKBD. A run with the former 8-fin latches and the rest of the fix gave 5.68 ps trimmed (build/runs/x_duty_ss_latch8), so the latches account for about 0.7 ps of the increase. The whole command took 1481 CPU seconds.

The lane at ff with wires at 1, for the hold side (`signoff sim signoff/bastap.toml lane --corner ff --at wscale=1`, run folder build/runs/f5_lane_ff, transistors against the model), makes no error at any of its three settings.

| Setting (pre, main, post) | errors of 128 | transistor eye | model eye |
|---|---|---|---|
| 1, 22, 9 (chosen by the model) | 0 | 86.5 mV | 88.6 mV |
| 0, 22, 10 | 0 | 84.4 mV | 87.6 mV |
| 2, 20, 8 | 0 | 81.9 mV | 83.5 mV |

At the chosen codes the eye is 0.888 UI wide, the energy is 0.327 pJ/bit, and rank 0 keeps 544.1 ps of setup and 95.4 ps of hold. The model differs from the transistors by at most 3.8 %. The lane took 1.42 CPU s a simulated UI (1107 CPU seconds of ngspice), and the whole command 1296 CPU seconds.

## Not yet run

- The ffe_delay testbench at tt and ff with doubled wires. Its ss run with doubled wires is in the table above.
- Threshold mismatch in the crossing and ffe_delay testbenches. The duty bench runs the stage with mismatch on ck_delay and the four selectors and with the clock from the real ckbuf (see the duty page), but it measures UI widths, not the entry window.
- A check for glitches on the taps inside a slot. The search judges bits at mid-UI and crossing times only.
- The rising and falling delays of ck_delay with the 7 fF load and the 16-fin latches, measured on their own.
