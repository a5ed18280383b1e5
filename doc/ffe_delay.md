# ffe_delay

The delay stage turns the even and odd 12.5 Gb/s streams (E, O) from the serializer into the three 25 Gb/s taps of the FFE, pre, main and post, each with its complement. The taps are exactly 1 UI (40 ps) apart. No latch or clock in the stage runs at 25 GHz: seven half-rate latches delay the two streams, and three half-rate 2:1 selectors interleave them. All of them run on a delayed copy of the clock, which lets the stage capture the serializer outputs at every corner. Every cell is static CMOS and swings rail to rail.

## Design

### Delayed clock (ck_delay)

Every latch and selector runs on CKD and CKBD, which ck_delay makes from CK and CKB with two inverters per phase. The first inverter of each phase (17 fins p, 12 fins n) sets most of the delay. It is about four times the size of the first cut, so its share of the random duty error halves, and a 4.5 fF·cscale capacitor on its output restores the delay that the larger stage would otherwise lose. The second inverter (24 fins p, 17 fins n) drives the eleven clock pins and the local wire. The two stages are ratioed so that the rising and falling delays from CK to CKD agree within 0.06 ps at every corner. A pair of 2-fin cross-coupled inverters between CKD and CKBD pulls their crossings together, and a 1-fin inverter makes SWAPB for the duty replica.

| Figure (transistors, a 1 ns transient of clkgen, ffe_delay and the detector at code 64 with the dcc_range loads, not kept as a bench) | tt | ss | ff |
|---|---|---|---|
| CK rise to CKD rise (ps) | 14.94 | 21.00 | 10.82 |
| CK fall to CKD fall (ps) | 14.91 | 20.98 | 10.87 |
| Rise minus fall (ps) | 0.03 | 0.02 | -0.05 |

The whole stage moves with CKD, so the taps keep their 1 UI spacing and leave the stage one CK to CKD delay later.

### Duty replica

A fourth sel2 on the same CKD and CKBD wire passes SWAPB while CKD is high and SWAP while it is low, so its output DY is a 12.5 GHz square wave that carries the duty error of CKD as the tap selectors see it. DY and DYB leave the stage for the duty detector (see the duty page).

### Latch (latch_hr)

The latch is transparent while CK is high. An inverter on D drives a transmission gate into the storage node QB, an inverter makes Q, and a clocked inverter from Q back into QB holds the state while CK is low. You get the transparent-low latch by swapping CK and CKB at the instance.

QB is the storage node itself, so it is one stage from D and Q is two. Load QB with no more than one selector input, because every femtofarad on it slows the latch and weakens the hold.

### Selector (sel2)

Y follows A while CK is high and B while CK is low. Each input goes through its own inverter and a transmission gate onto an internal node, and an 8-fin inverter drives the tap line. YB is built the same way from AB and BB. A pair of weak cross-coupled inverters between Y and YB pulls their crossings together.

A selector only switches on a CK edge, because the latch it reads is stable for the whole phase in which it is selected. The clock-to-tap delay therefore sets the tap timing, and it is the same for all three selectors as long as CKD and CKBD reach them through one balanced wire.

### Latch and selector timing

E and O change together, 30 to 66 ps after CK rises (ff to ss). Both enter through latches that close on the same rising edge of CKD. In the tables below, CK stands for CKD.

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

benches/ffe_delay.sp drives CK and CKB with 10 ps PULSE edges through 100 Ω each, plus 4 fF·wscale of spine. E and O carry the two halves of PRBS7 (x^7 + x^6 + 1, even bits on E) with 10 ps PWL edges through 100 Ω and 2 fF·wscale of wire. They change tlaunch after CK rises, 40 ps by default. Each tap output is loaded with 2 fF·wscale of line and 1.5 fF for the predriver input, and DY and DYB with 4 fF·wscale of wire and duty_rc, with SWAP clear. The block has its own supply, so the power includes the tap loads but not the bench sources.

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
| entry_hold_ps | Earliest passing change of E and O after the closing CKD rise of L1, at the block pins (negative means before the edge) |
| entry_setup_ps | Time between the latest passing change of E and O and the next closing CKD rise, at the block pins |
| entry_hold_margin_ps, entry_setup_margin_ps | Distance of the window edges from the 40 ps launch |
| power_uw, energy_fj_per_bit | Mean power of VDD over 51 cycles, and the same per bit at 25 Gb/s |

## Results

All figures come from transistors (schematic netlists of the leaf cells with the ffe_delay level) at wscale 1, from bench ffe_delay run with `signoff sim signoff/bastap.toml ffe_delay` at the corner named. The first three columns were run before ck_delay was added and time the entry window against CK. The last two were run with ck_delay and the slots placed from CKD, and they time the window against the rising CKD. The ff corner and doubled wires have not been run with ck_delay.

| Figure | tt, no ck_delay | ss, no ck_delay | ff, no ck_delay | tt, ck_delay | ss, ck_delay |
|---|---|---|---|---|---|
| order_errors | 0 | 0 | 0 | 0 | 0 |
| bits_compared | 357 | 357 | 357 | 357 | 357 |
| tap_skew_ps | 0.03 | 0.03 | 0.04 | 0.27 | 0.32 |
| complement_skew_ps | 0.12 | 0.36 | 0.09 | 0.90 | 1.44 |
| tap_jitter_ps | 0.08 | 0.52 | 0.06 | 1.06 | 2.01 |
| clock_to_tap_ps | 17.0 | 21.9 | 13.8 | 34.4 | 44.8 |
| ckd_delay_ps | | | | 15.3 | 19.5 |
| ckd_to_pre_ps | | | | 18.6 | 24.8 |
| entry_hold_ps | -7.8 | -8.8 | -6.8 | -7.5 | -8.7 |
| entry_setup_ps | 12.8 | 15.8 | 10.8 | 13.5 | 16.7 |
| entry_hold_margin_ps | 47 | 48 | 46 | 32 | 29 |
| entry_setup_margin_ps | 28 | 25 | 30 | 42 | 43 |
| power_uw | 205 | 182 | 239 | 328 | 285 |
| energy_fj_per_bit | 8.2 | 7.3 | 9.6 | 13.1 | 11.4 |
| CPU seconds | 146 | 120 | 134 | not recorded | about 120 |

The entry window covers 73 to 76 ps of the 80 ps period without ck_delay, and 72 to 74 ps with it. Against CKD the window sits where it sat against CK before, and the taps stay in order. The power rises by 123 µW at tt because the block now buffers its own clock, which the bench source drove before. The tap jitter grows to 1.1 ps at tt and 2.0 ps at ss, probably because ck_delay delays the rising and falling CK edges differently and the figure spreads the tap delays from both edges. How the window sits against the real serializer is given in the crossing results below.

At ss the clock-to-tap delay is 44.8 ps, more than half a CK period, which is why the bench places the slots from CKD. A bench that places them from CK accepts a tap edge only up to 45 ps after the CK edge and starts its search 5 ps after it, so at ss it would count late edges as missing or take the edge of the previous bit for the current one. That version of the bench was not run at ss with ck_delay.

## Crossing from the serializer

E and O leave serializer rank 3 one divider delay plus one mux delay after CK rises. An A slot starts at a falling edge of C2 and a B slot at a rising edge, and the B slot arrives later at every corner. L1E and L1O close on the next CK rise, and PRE reads L1E as soon as CK is high, so the output of L1E must also settle before that rise. The timing budget asks for 15 ps of setup and hold at every corner, with wires doubled.

### Crossing testbench

benches/crossing.sp contains the real clkgen, rank 3 as two mux2_tspc cells on C2, rank 2 as four mux2_tspc cells on C4, this stage and the real ffe_driver (pre 2, main 22, post 8, IREF 50 µA and a 50 Ω line to VDD per side). The wiring and the wire loads follow the top level, with 2 fF·wscale on each of E and O for the 10 µm leads. The pad clock swings 0 to VDD per side with 10 ps edges (20 to 80 %) through 50 Ω, and the trim code is held at 64. The replica's outputs load the duty detector, whose StrongARM runs on the real WCK.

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

All figures come from transistors (schematic netlists of every leaf cell in the bench) in bench crossing, with the resized ck_delay, the trim at code 64, and the replica and duty detector on CKD and DY. Each run is `signoff sim signoff/bastap.toml crossing --corner CORNER` (run folders build/duty/cr_tt, cr_ss and cr_ff). A run takes 2.6 to 3.0 CPU minutes. The doubled-wire case was not rerun with this ck_delay; the last column is the earlier ck_delay (first stage 4 and 3 fins) with the trim at 32.

| Figure | tt | ss | ff | ss, wscale=2, earlier ck_delay |
|---|---|---|---|---|
| CK to CKD delay, ckd_delay_ps | 14.9 | 20.9 | 10.8 | 25.3 |
| E pin setup, e_setup_ps | 46.3 | 35.5 | 52.9 | 23.3 |
| O pin setup, o_setup_ps | 46.6 | 36.0 | 53.2 | 23.5 |
| L1E setup, l1e_setup_ps | 28.7 | 16.7 | 31.5 | -7.9 |
| L1O setup, l1o_setup_ps | 31.8 | 21.5 | 33.7 | 3.9 |
| A slot setup, a_slot_setup_ps | 29.0 | 24.9 | 31.6 | 13.1 |
| B slot setup, b_slot_setup_ps | 28.7 | 16.7 | 31.5 | -7.9 |
| Entry hold, entry_hold_ps | 22.4 | 28.5 | 18.7 | 35.4 |
| l1_missed | 0 | 0 | 0 | 3 |
| order_errors, of 48 | 0 | 0 | 0 | 4 |
| CKD to PRE, ckd_to_pre_ps | 14.4 | 19.2 | 11.1 | 27.3 |

At tt, ss and ff every crossing keeps at least 15 ps. The tightest are the L1E setup at ss (16.7 ps) and the hold at ff (18.7 ps). They pull in opposite directions, so a longer delay cannot buy setup at ss without costing hold at ff.

At ss with doubled wires the crossing failed with the earlier ck_delay. The latest change of E reached the stage 23.3 ps before CKD rose, and the L1E output of a B slot change settled 7.9 ps after that edge, 22.9 ps short of the budget. Three changes were not passed until L1E or L1O opened again, and 4 of 48 PRE bits were wrong.

The known answers below were checked at tt on private copies of the deck:

- E and O were driven from PULSE sources through 100 Ω, with every E change placed 30 ps after a CKD rise and every O change 85 ps after one, 5 ps past the next closing edge. The deck reported an E setup of 49.6 ps and a hold of 30.3 ps, an O setup of -5.4 ps, and all 24 O changes in l1_missed. The few tenths of a picosecond are the RC delay from the sources to the pins.
- The rank 1 launch was moved 10 ps later and E and O were swapped at the stage. rank1_launch_ps moved by 10.0 ps and every setup and hold stayed within 0.3 ps, because rank 2 retimes the data on C4. order_errors was 18, the figure for a swapped pair.

### Remaining fix

The falling edge of the rank 3 B slot must come closer to the others, by about 11 ps at ss. When C2 rises, the pull-up of the B branch and the pull-down of the A branch both switch on the mux's own SB, one inverter after C2, so the two branches fight until SB falls. Feeding rank 3 a complementary C2 from stage 1, so that both branches switch together, should remove most of that delay. This has not been built or simulated.

## Not yet run

- The ffe_delay testbench with the resized ck_delay and the replica, at any corner. Its results above predate both.
- The crossing testbench with the resized ck_delay and doubled wires, and with the rank 3 fix.
- Threshold mismatch in this testbench. The duty bench runs the stage with mismatch on ck_delay and the four selectors and with the clock from the real ckbuf (see the duty page), but it measures UI widths, not the entry window.
- A check for glitches on the taps inside a slot. The search judges bits at mid-UI and crossing times only.
