# ffe_delay

The delay stage turns the even and odd 12.5 Gb/s streams (E, O) from the serializer into the three 25 Gb/s taps of the FFE, pre, main and post, each with its complement. The taps are exactly 1 UI (40 ps) apart. No latch or clock in the stage runs at 25 GHz: seven half-rate latches delay the two streams, and three half-rate 2:1 selectors interleave them. All of them run on a delayed copy of the clock, which lets the stage capture the serializer outputs at every corner. Every cell is static CMOS and swings rail to rail.

## Design

### Delayed clock (ck_delay)

Every latch and selector runs on CKD and CKBD, which ck_delay makes from CK and CKB with four inverters per phase. Every stage is sized so that its output settles well within the half period at ss, which keeps the change of CK's high time that reaches CKD equal to the change at CK (a duty gain near 1) and keeps the delay of one edge independent of the edge before it.

| Stage | pmos fins | nmos fins | Drives | Reason |
|---|---|---|---|---|
| 1 | 17 | 12 | 3.5 fF·cscale and stage 2 | Four times the first cut, so its share of the random duty error halves. The capacitor sets the CK to CKD delay |
| 2 | 13 | 9 | stage 3 | The smallest stage, so its ratio sets the balance of the rise and fall delays |
| 3 | 32 | 23 | stage 4 | Fanout of two into the output stage |
| 4 | 64 | 45 | CKD or CKBD | About 379 fins of clock pins and the clock wire. With the former 48/34 fins and 24/17 before them, sel2's larger devices raised the clock path bench's next-edge move at ss with doubled wires to 0.221 ps, and these sizes with 3.5 fF bring it to 0.199 ps (clock_path and crossing benches on revision cbf5606 with the cell edited) |

A pair of 2-fin cross-coupled inverters between CKD and CKBD pulls their crossings together, and a 1-fin inverter makes SWAPB for the duty replica. The stage count is even, so CKD has the polarity of CK, as before.

At ss with doubled wires E reaches L1E a few picoseconds before CKD falls to open it, so the L1E setup there is CKD's shortest low time less the delay from that CKD fall to L1E. The settled stages keep CKD's low time within 38.3 to 38.9 ps there, against 37.3 to 39.3 ps with the former cell, and the 48/34-fin output stage gives 9.3 to 9.7 ps edges (20 to 80 %) where the former cell gave 18 ps. L1E then follows the CKD fall by 21.2 ps instead of 24.3 ps, in the worst cycle of each (the crossing deck of revision 78d8dd7 at ss with doubled wires, run again with CKD, E and L1E written out). A heavier load on the former cell made CKD later but spread its low time further, so it gained almost nothing (failure note A later CKD alone does not lift L1E at ss with doubled wires). The 3 fF capacitor places CKD between the setup at ss with doubled wires and the hold at ff (see Crossing from the serializer). The second stage's 13/9 fins come from the balance of the rise and fall delays (failure note ck_delay's fall ran ahead of its rise).

A smaller output stage saves power at a small cost in timing. With 16/11 and 32/23 fins in the last two stages and 3 fF, ck_delay_power_uw at tt was 367.2 µW against 423.6 µW, the L1E setup at ss with doubled wires 17.20 ps and the hold at ff 16.16 ps (scratch copies of the ffe_delay and crossing decks of revision 78d8dd7 with the cell replaced). The larger stage is kept for its 0.45 ps more hold at ff and its sharper edges, which cut the tap jitter at tt from 0.30 to 0.19 ps.

The former cell had two inverters a phase (17/12 and 24/17 fins) with 7 fF·cscale on the first stage's output. That node did not settle at ss, so it passed a change of CK's high time on to CKD with a gain of 1.42, and of 2.0 with doubled wires (Design review, Review of the trained slice, T4). The gain also multiplied every duty error ahead of it and held the trim range at ff to about ±5 ps (failure note ck_delay multiplies the duty error at ss).

The whole stage moves with CKD, so the taps keep their 1 UI spacing and leave the stage one CK to CKD delay later.

#### Delay, duty gain and settling

The figures below are from transistors (schematic netlists with junction areas) in a scratch transient deck that is not kept: the real clkgen at trim code 64 with its pad clock (10 ps edges through 50 Ω per side), the CK spine and the divider loads of the crossing bench, and the ffe_delay level with E and O toggling every 160 ps and its taps and replica on their wire loads. The new cell is revision 78d8dd7 and the former one revision f5e9825. Each delay is the mean over nine settled cycles from 0.8 ns. The duty gain is the change of CKD's high-minus-low time over that of CK, with the pad's high time 1.5 ps (ss), 1.8 ps (tt) or 1.9 ps (ff) longer and shorter, which moves CK's high time by about 2 ps (2.5 ps at ss with doubled wires).

| Figure | tt | ss | ff | tt, wscale 2 | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|---|
| CK rise to CKD rise (ps) | 23.38 | 32.15 | 17.48 | 25.59 | 35.44 | 18.96 |
| CK fall to CKD fall (ps) | 23.39 | 32.05 | 17.62 | 25.74 | 35.30 | 19.25 |
| CKB rise to CKBD rise (ps) | 23.16 | 31.84 | 17.33 | 25.29 | 35.00 | 18.76 |
| CKB fall to CKBD fall (ps) | 23.33 | 31.89 | 17.60 | 25.62 | 35.04 | 19.20 |
| Duty gain, CK to CKD | 1.004 | 1.016 | 1.001 | 1.005 | 1.053 | 1.002 |
| Duty gain, CKB to CKBD | 1.004 | 1.018 | 1.001 | 1.006 | 1.051 | 1.002 |
| Former cell, CK rise / fall to CKD (ps) | 21.79 / 21.48 | 29.65 / 29.48 | 15.70 / 15.55 | 24.52 / 24.42 | 32.75 / 32.95 | 17.62 / 17.70 |
| Former cell, duty gain CK to CKD | 1.053 | 1.420 | 1.009 | 1.112 | 2.009 | 1.016 |

At ss every node of the new cell passes 95 % of the rail at most 12.4 ps after its VDD/2 crossing with doubled wires (11.7 ps with wires at 1), and every node swings from below 0 % to above 100 % of the rail at every corner. In the former cell the first stage's output went only from 4.3 to 94.5 % of the rail at ss with doubled wires, and CKD from 5.9 to 94.8 %.

In the same deck at ss, one pad rise was delayed by 2 ps. With wires at 1 the next CK edge moved by −0.32 ps and the next CKD edge by −0.37 ps, and with doubled wires by −0.65 and −0.77 ps. ck_delay therefore adds 0.05 and 0.12 ps of memory to what ckbuf passes on, where the former cell added 0.67 and 1.79 ps.

### Duty replica

A fourth sel2 on the same CKD and CKBD wire passes SWAPB while CKD is high and SWAP while it is low, so its output DY is a 12.5 GHz square wave that carries the duty error of CKD as the tap selectors see it. DY and DYB leave the stage for the duty detector (see the duty page).

### Latch (latch_hr)

The latch is transparent while CK is high. An inverter on D drives a transmission gate into the storage node QB, an inverter makes Q, and a clocked inverter from Q back into QB holds the state while CK is low. You get the transparent-low latch by swapping CK and CKB at the instance. The input inverter, the transmission gate and the Q inverter have 16 fins each. At ss with doubled wires E and O reach L1E and L1O at about the time they open, so the delay from the opening clock edge to Q sets the L1E setup there. The 16-fin devices (8 fins before) raised that setup by 7 ps in the attempts recorded in the failure note Rank 3 into ffe_delay misses at ss with doubled wires.

QB is the storage node itself, so it is one stage from D and Q is two. Load QB with no more than one selector input, because every femtofarad on it slows the latch and weakens the hold.

### Selector (sel2)

Y follows A while CK is high and B while CK is low. Each input goes through its own 12-fin inverter and a 16-fin transmission gate onto an internal node (M), and a 16-fin inverter drives the tap line. YB is built the same way from AB and BB. A pair of weak 2-fin cross-coupled inverters between Y and YB pulls their crossings together. The branch devices were doubled from 3 and 4 fins once the junction areas had doubled the selectors' share of the duty mismatch (failure note Selector path offsets doubled by the junctions), and doubled again, with the output inverters, to hold the duty row at three sigma on the rebuilt clock path (failure note Duty 3-sigma at ss on the new clock path). The study of one cell's path offsets gives 0.36 ps at one sigma at ss for this cell, against 0.54 ps with 6- and 8-fin branches.

A selector only switches on a CK edge, because the latch it reads is stable for the whole phase in which it is selected. The clock-to-tap delay therefore sets the tap timing, and it is the same for all three selectors as long as CKD and CKBD reach them through one balanced wire.

### Latch and selector timing

E and O change together, one divider delay plus one rank 3 mux delay after CK rises. Both enter through latches that close on the same rising edge of CKD. In the tables below, CK stands for CKD.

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

Counted from the netlists, each of CKD and CKBD drives about 379 fins of gate: 17 fins a latch (the 16-fin pass gate device and the 1-fin keeper device on each clock pin) for seven latches, 64 fins a sel2 for four selectors, and 4 fins of ck_delay's cross-coupled pair. A latch D input is a 16+16-fin inverter and a sel2 data input a 12+12-fin inverter. Their capacitance was not measured with the present cells. CK and CKB see the 17/12-fin first inverter of ck_delay and its lead.

## Testbench

benches/ffe_delay.sp drives CK and CKB with 10 ps PULSE edges through 100 Ω each, plus 4 fF·wscale of spine. E and O carry the two halves of PRBS7 (x^7 + x^6 + 1, even bits on E) with 10 ps PWL edges through 100 Ω and 2 fF·wscale of wire. They change tlaunch after CK rises, 40 ps by default. Each tap line carries 2 fF·wscale of wire and the real ffe_driver (spice/ffe_driver.sp), so every tap sees the predriver inputs that it drives in the lane. The driver runs on its own supply with the chosen codes tied (pre 1, main 22, post 9) and IREF at 50 µA, and its pads carry their 30 µm leads and the 50 Ω line to VDD, as in the driver bench. DY and DYB carry 4 fF·wscale of wire and duty_rc, with SWAP clear. The bench copies the level with ck_delay on a supply of its own (VDDCK) and the latches and selectors on another (VDD), so that the power budget can read them apart. The latch and selector supply counts the tap lines and the predriver inputs that the selectors charge, and neither supply counts the driver or the bench sources.

The bench places every tap slot from the rising CKD inside the block (v(xdut.ckd)), measured in each run, because CK to PRE is more than half a UI with ck_delay in the stage. A first run of 66 CK cycles gives the main figures. Twelve short runs (20 cycles) then search the launch delay by bisection, six below 40 ps and six above, to a resolution of 1 ps. A launch passes when no bit is wrong and the tap skew stays within 2 ps of that of the first run. The 2 ps allowance catches an L1E output that arrives after CK rises and delays the PRE edge, before any bit is lost.

Run it after `make netlist` with:

```
signoff sim signoff/bastap.toml ffe_delay --corner tt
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
| ck_delay_power_uw, latch_selector_power_uw | Mean power of VDDCK and of VDD over 51 CK cycles of the first run |
| power_uw, energy_fj_per_bit | Sum of the two, and the same per bit at 25 Gb/s |

## Results

The figures below are from transistors (schematic netlists of the leaf cells with junction areas, the ffe_delay and ffe_driver levels, no layout), on revision 78d8dd7, one run a corner: `signoff sim signoff/bastap.toml ffe_delay --corner CORNER --out build/runs/v5_ffe_delay_CORNER_w1`, and with `--at wscale=2` for the wscale 2 columns. The rows marked former are from revision 7767260 with the former ck_delay (wscale 1), and from `make wires` on revision ff28e37 (wscale 2, the doubled-wire page), where that page gives them.

| Figure | tt | ss | ff | tt, wscale 2 | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|---|
| order_errors (of bits_compared) | 0 of 357 | 0 of 357 | 0 of 357 | 0 of 357 | 0 of 357 | 0 of 357 |
| pre_offset_ps | 0.00 | 0.02 | 0.00 | 0.00 | −0.01 | 0.00 |
| main_offset_ps | 0.01 | −0.01 | 0.01 | 0.01 | 0.03 | 0.01 |
| post_offset_ps | −0.01 | −0.01 | −0.01 | −0.01 | −0.02 | −0.01 |
| tap_offset_max_ps | 0.01 | 0.02 | 0.01 | 0.01 | 0.03 | 0.01 |
| tap_skew_ps | 0.11 | 0.17 | 0.12 | 0.10 | 0.21 | 0.11 |
| complement_skew_ps | 0.18 | 0.45 | 0.18 | 0.41 | 0.69 | 0.23 |
| tap_jitter_ps | 0.19 | 1.05 | 0.16 | 0.62 | 3.48 | 0.23 |
| clock_to_tap_ps | 40.9 | 54.6 | 31.6 | 46.5 | 61.7 | 35.7 |
| ckd_delay_ps | 22.7 | 30.2 | 17.6 | 24.0 | 32.1 | 18.5 |
| ckd_to_pre_ps | 17.6 | 23.9 | 13.4 | 21.4 | 28.6 | 16.1 |
| entry_hold_ps | −9.9 | −11.4 | −7.8 | −10.5 | −12.5 | −7.9 |
| entry_setup_ps | 13.9 | 18.4 | 10.8 | 15.5 | 20.5 | 11.9 |
| entry_hold_margin_ps | 27 | 21 | 30 | 26 | 20 | 29 |
| entry_setup_margin_ps | 49 | 52 | 47 | 49 | 52 | 47 |
| ck_delay_power_uw | 423.6 | 364.5 | 507.8 | 471.3 | 406.7 | 560.6 |
| latch_selector_power_uw | 483.4 | 417.1 | 573.0 | 601.8 | 500.2 | 712.2 |
| power_uw | 906.9 | 781.6 | 1080.7 | 1073.1 | 906.9 | 1272.8 |
| energy_fj_per_bit | 36.3 | 31.3 | 43.2 | 42.9 | 36.3 | 50.9 |
| Wall seconds of the ngspice run | 132 | 126 | 138 | 138 | 128 | 140 |
| Former, tap_skew_ps | 0.23 | 0.31 | 0.23 | 0.26 | 0.38 | 0.23 |
| Former, tap_jitter_ps | 0.49 | 1.70 | 0.37 | 0.73 | 4.34 | 0.44 |
| Former, ckd_delay_ps | 20.9 | 27.7 | 15.6 | | | |
| Former, entry_hold_margin_ps / entry_setup_margin_ps | 30 / 46 | 25 / 48 | 33 / 44 | 29 / 46 | 24 / 47 | 32 / 44 |
| Former, ck_delay_power_uw | 324.7 | 276.2 | 377.9 | | | |

Every tap sits within 0.03 ps of its ideal place in every run, against the aim of 0.5 ps, because every tap line carries the driver's eight and a half predriver units of input load. The tap jitter is the spread of all clock-to-tap delays, rising and falling edges of all three taps together. It is 3.5 ps at ss with doubled wires, where the former cell gave 4.3 ps, and was not broken down further, while the tap skew there, taken transition by transition, stays at 0.21 ps. The bench's entry window moves 4 ps later at ss with the later CKD, which is the direction that the crossing at ss needs.

The four-stage ck_delay takes 30 to 34 % more power than the former cell, 423.6 against 324.7 µW at tt. The power budget in the datasheet reads ck_delay_power_uw and latch_selector_power_uw from this bench at tt (`make power`, revision 6dd0c82, before the four-stage cell), so its ck_delay row still gives 324.7 µW. Both figures count the block's two supplies under the same PRBS7 stimulus, with the tap lines and the real predriver inputs that the selectors charge.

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

The figures below are from transistors (schematic netlists of every leaf cell in the bench, with junction areas, no layout), with the trim at code 64 and the replica and duty detector on CKD and DY, on revision 78d8dd7: `signoff sim signoff/bastap.toml crossing --corner CORNER --at wscale=W --out build/runs/v5_crossing_CORNER_wW`. The rows marked former are the same runs on revision f5e9825, with the former ck_delay.

| Figure | tt | ss | ff | tt, wscale 2 | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|---|
| CK to CKD delay, ckd_delay_ps | 23.4 | 32.2 | 17.5 | 25.6 | 35.5 | 19.0 |
| E pin setup, e_setup_ps | 54.2 | 47.1 | 59.1 | 49.9 | 41.4 | 56.0 |
| O pin setup, o_setup_ps | 54.2 | 46.0 | 59.1 | 49.3 | 39.0 | 55.9 |
| L1E setup, l1e_setup_ps | 28.3 | 23.7 | 31.1 | 25.9 | 17.4 | 29.4 |
| L1O setup, l1o_setup_ps | 30.4 | 25.3 | 32.7 | 28.9 | 17.3 | 31.6 |
| A slot setup, a_slot_setup_ps | 28.5 | 23.8 | 31.3 | 26.1 | 17.3 | 29.6 |
| B slot setup, b_slot_setup_ps | 28.3 | 23.7 | 31.1 | 25.9 | 17.4 | 29.4 |
| E hold, e_hold_ps | 21.2 | 27.2 | 16.6 | 26.4 | 34.3 | 20.2 |
| O hold, o_hold_ps | 21.2 | 27.2 | 16.6 | 26.4 | 34.3 | 20.3 |
| Entry hold, entry_hold_ps | 21.2 | 27.2 | 16.6 | 26.4 | 34.3 | 20.2 |
| l1_missed | 0 | 0 | 0 | 0 | 0 | 0 |
| order_errors, of 48 | 0 | 0 | 0 | 0 | 0 | 0 |
| CKD to PRE, ckd_to_pre_ps | 17.0 | 23.0 | 12.9 | 20.6 | 27.5 | 15.5 |
| rank1_launch_ps | 56.2 | 69.1 | 47.7 | 60.6 | 75.2 | 50.9 |
| Former, ckd_delay_ps | 21.8 | 29.6 | 15.7 | 24.5 | 32.7 | 17.6 |
| Former, l1e_setup_ps / l1o_setup_ps | 26.9 / 29.2 | 20.9 / 22.3 | 30.0 / 31.7 | 24.0 / 27.4 | 13.2 / 13.5 | 27.9 / 30.3 |
| Former, entry_hold_ps | 22.7 | 29.8 | 18.4 | 27.5 | 37.2 | 21.7 |
| Wall seconds of the ngspice run | 57 | 53 | 69 | 57 | 60 | 61 |

Every run keeps at least 15 ps of setup and hold, with no missed change and no wrong bit. The tightest setup is the L1O setup of 17.29 ps at ss with doubled wires, where the former cell gave 13.15 ps of L1E setup, and the tightest hold is 16.61 ps at ff with wires at 1, where it was 18.41 ps. CKD comes 2.8 ps later than before at ss with doubled wires and 1.8 ps later at ff, but most of the 4.2 ps gained in L1E setup there comes from the settled stages, which keep CKD's low time steady and its edges sharp, so that L1E opens sooner (see Delayed clock). The 3 fF on ck_delay's first stage shares the remaining room between these two. A trial cell with 2 fF (and 12/8 and 48/35 fins in its second and fourth stages), whose CKD came 1.6 ps earlier at ss with doubled wires, left 15.71 ps of L1O setup there and 17.24 ps of hold at ff, in scratch copies of the same decks.

The crossed corners of the Crossed corners page were run as well on revision 78d8dd7 (`signoff sim corners/bastap_crossed.toml crossing --corner NAME --out build/runs/v5_crossing_NAME`, wscale 1). Every setup and hold stays above 15 ps, with no missed change and no wrong bit. The former figures are those of that page (revision 14b2f7b).

| Figure | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|
| ckd_delay_ps | 28.0 | 22.2 | 31.2 | 18.0 |
| entry_setup_ps | 25.9 | 28.7 | 23.5 | 31.2 |
| entry_hold_ps | 24.1 | 20.5 | 28.1 | 16.2 |
| Former, entry_setup_ps / entry_hold_ps | 24.1 / 24.3 | 27.5 / 22.3 | 20.9 / 30.4 | 30.2 / 16.9 |

The two benches drive CK differently (the real ckbuf here, an ideal source through 100 Ω in the ffe_delay bench), and the crossing bench's CK to CKD delay is up to 3.4 ps longer (ss with doubled wires) and 0.1 ps shorter at ff. rank1_launch_ps shows where the rank 1 sources landed after the C4 rise, and no run printed the bench's warning that the divider phase moved between its two runs.

The known answers below were checked at tt on private copies of the deck:

- E and O were driven from PULSE sources through 100 Ω, with every E change placed 30 ps after a CKD rise and every O change 85 ps after one, 5 ps past the next closing edge. The deck reported an E setup of 49.6 ps and a hold of 30.3 ps, an O setup of -5.4 ps, and all 24 O changes in l1_missed. The few tenths of a picosecond are the RC delay from the sources to the pins.
- The rank 1 launch was moved 10 ps later and E and O were swapped at the stage. rank1_launch_ps moved by 10.0 ps and every setup and hold stayed within 0.3 ps, because rank 2 retimes the data on C4. order_errors was 18, the figure for a swapped pair.

How the crossing came to this design, attempt by attempt, is recorded in the failure notes Rank 3 into ffe_delay misses at ss with doubled wires and Rank 3 B slot late at ss and -40 °C.

### Lane and duty

The transistor lane runs this stage behind the real serializer and in front of the real driver, and the duty bench runs it with threshold mismatch on ck_delay and the four selectors. The datasheet's Results and Doubled wires tables give their errors, eyes and trimmed UI mismatch from the last CI run, which had the former ck_delay.

With the four-stage cell, the duty bench and dcc_range gave the figures below (transistors, revision 78d8dd7, `signoff sim signoff/bastap.toml duty --corner CORNER --out build/runs/v5_duty_CORNER` with DUTY_WORKERS=2, and `signoff sim signoff/bastap.toml dcc_range --corner CORNER --out build/runs/v5_dcc_range_CORNER_w1`, with `--at wscale=2` for the doubled wires). The former figures are those of the datasheet (duty bench from the CI run of ef31063, dcc_range from `make wires` on 091a043).

| Figure | tt | ss | ff | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|
| mismatch_trimmed_ps, worst of 16 seeds (at most 3) | 0.98 | 2.04 | 0.63 | | |
| Former | 1.34 | 2.85 | 0.85 | | |
| mismatch_untrimmed_ps, worst of 16 seeds | 2.93 | 4.87 | 2.21 | | |
| Former | 3.75 | 7.85 | 2.70 | | |
| pulse_width_distortion_ps, worst of 16 seeds | 1.11 | 1.63 | 0.78 | | |
| Former | 0.76 | 1.30 | 0.53 | | |
| dcc_range trim_range_up_ps / trim_range_down_ps at CKD | | +12.33 / −12.64 | +5.06 / −5.17 | +12.06 / −12.47 | +3.98 / −4.17 |
| dcc_range trim_step_mean_ps / trim_step_max_ps | | 0.197 / 0.24 | 0.081 / 0.12 | 0.193 / 0.58 | 0.064 / 0.20 |
| Former trim_step_max_ps, or range at ff | | 0.38 | +5.09 / −5.22 | 1.53 | +4.04 / −4.24 |

With a duty gain near 1, the trim step at CKD at ss falls to that at CK (0.19 ps a code, failure note ck_delay multiplies the duty error at ss), and the ratio of the mean step at ss to that at ff is 2.4. The range at ff does not change, because the former cell's gain there was already 1. The largest step at ss with doubled wires, 0.58 ps, falls on the major carries of the trim code (31 to 32, 63 to 64, 95 to 96), where the former cell's gain of 2 made it 1.53 ps. Every seed locked without reaching a rail. The pulse width distortion, which the bench reports without a limit, grew by 0.25 to 0.35 ps at every corner. It was not traced further.

## Not yet run

- A kept clock bench for ck_delay's duty gain, settling and edge memory. The figures under Delay, duty gain and settling come from a scratch deck.
- The lane with the four-stage ck_delay, the duty bench with doubled wires, and make corners for benches other than the crossing.
- Threshold mismatch in the crossing and ffe_delay testbenches. The duty bench runs the stage with mismatch on ck_delay and the four selectors and with the clock from the real ckbuf (see the duty page), but it measures UI widths, not the entry window.
- A check for glitches on the taps inside a slot. The search judges bits at mid-UI and crossing times only.
- The clock load of the stage in femtofarads with the present cells.
