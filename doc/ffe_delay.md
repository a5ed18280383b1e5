# ffe_delay

The delay stage turns the even and odd 12.5 Gb/s streams (E, O) from the serializer into the three 25 Gb/s taps of the FFE, pre, main and post, each with its complement. The taps are exactly 1 UI (40 ps) apart. No latch or clock in the stage runs at 25 GHz: seven half-rate latches delay the two streams, and three half-rate 2:1 selectors interleave them. Every cell is static CMOS and swings rail to rail.

## Design

### Latch (latch_hr)

The latch is transparent while CK is high. An inverter on D drives a transmission gate into the storage node QB, an inverter makes Q, and a clocked inverter from Q back into QB holds the state while CK is low. You get the transparent-low latch by swapping CK and CKB at the instance.

QB is the storage node itself, so it is one stage from D and Q is two. Load QB with no more than one selector input, because every femtofarad on it slows the latch and weakens the hold.

### Selector (sel2)

Y follows A while CK is high and B while CK is low. Each input goes through its own inverter and a transmission gate onto an internal node, and an 8-fin inverter drives the tap line. YB is built the same way from AB and BB. A pair of weak cross-coupled inverters between Y and YB pulls their crossings together.

A selector only switches on a CK edge, because the latch it reads is stable for the whole phase in which it is selected. The clock-to-tap delay therefore sets the tap timing, and it is the same for all three selectors as long as CK and CKB reach them through one balanced wire.

### Latch and selector timing

E and O change together, 28 to 55 ps after CK rises (ff to ss). Both enter through latches that close on the same rising edge.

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
| PRE, PREB | out | Pre tap and its complement |
| MAIN, MAINB | out | Main tap, 1 UI after pre |
| POST, POSTB | out | Post tap, 1 UI after main |
| VDD, VSS | supply | 0.7 V |

The subcircuits are:

```
.subckt ffe_delay E O CK CKB PRE PREB MAIN MAINB POST POSTB VDD VSS
.subckt latch_hr D CK CKB Q QB VDD VSS
.subckt sel2 A B AB BB CK CKB Y YB VDD VSS
```

For the duty replica, tie AB and BB to the complements of A and B.

## Loads

Every net that a leaf cell drives carries cwire·wscale. The level adds 0.8 fF·wscale on every latch output that leaves a latch (about 4 µm) and 3 fF·wscale on each clock phase (15 µm to the ten cells). The top level adds the CK spine and the 10 µm tap lines.

A transient at tt gives a latch D input of 0.47 fF and a clock load of the whole stage, local wire included, of 7.4 fF on CK and 6.3 fF on CKB. The two phases differ because four latches are transparent on CK low and three on CK high.

## Testbench

benches/ffe_delay.sp drives CK and CKB with 10 ps PULSE edges through 100 Ω each, plus 4 fF·wscale of spine. E and O carry the two halves of PRBS7 (x^7 + x^6 + 1, even bits on E) with 10 ps PWL edges through 100 Ω and 2 fF·wscale of wire. They change tlaunch after CK rises, 40 ps by default. Each tap output is loaded with 2 fF·wscale of line and 1.5 fF for the predriver input. The block has its own supply, so the power includes the tap loads but not the bench sources.

A first run of 66 CK cycles gives the main figures. Twelve short runs (20 cycles) then search the launch delay by bisection, six below 40 ps and six above, to a resolution of 1 ps. A launch passes when no bit is wrong and the tap skew stays within 2 ps of that of the first run. The 2 ps allowance catches an L1E output that arrives after CK rises and delays the PRE edge, before any bit is lost.

Run it with a signoff configuration whose library lists latch_hr and sel2 as schematic cells:

```
signoff sim CONFIG ffe_delay --corner tt
```

| Figure | Meaning |
|---|---|
| order_errors | Wrong bits of PRE, MAIN and POST, sampled 20 ps plus the mean clock-to-tap delay into each slot, with MAIN one UI after PRE and POST one UI after MAIN |
| bits_compared | Bits sampled in the first run, 119 per tap |
| tap_skew_ps | Worst deviation from 40 ps of the MAIN minus PRE and POST minus MAIN crossing times, over every transition |
| complement_skew_ps | Worst difference between the VDD/2 crossings of a tap and its complement |
| tap_jitter_ps | Spread of the clock-to-tap delay over all transitions and taps |
| clock_to_tap_ps | Mean delay from the CK crossing to the PRE crossing |
| entry_hold_ps | Earliest passing change of E and O after the closing CK edge of L1, at the block pins (negative means before the edge) |
| entry_setup_ps | Time between the latest passing change of E and O and the next closing edge, at the block pins |
| entry_hold_margin_ps, entry_setup_margin_ps | Distance of the window edges from the 40 ps launch |
| power_uw, energy_fj_per_bit | Mean power of VDD over 51 cycles, and the same per bit at 25 Gb/s |

## Results

All figures come from transistors (schematic netlists of latch_hr and sel2 with the ffe_delay level) at wscale 1, from bench ffe_delay.

| Figure | tt | ss | ff |
|---|---|---|---|
| order_errors | 0 | 0 | 0 |
| bits_compared | 357 | 357 | 357 |
| tap_skew_ps | 0.03 | 0.03 | 0.04 |
| complement_skew_ps | 0.12 | 0.36 | 0.09 |
| tap_jitter_ps | 0.08 | 0.52 | 0.06 |
| clock_to_tap_ps | 17.0 | 21.9 | 13.8 |
| entry_hold_ps | -7.8 | -8.8 | -6.8 |
| entry_setup_ps | 12.8 | 15.8 | 10.8 |
| entry_hold_margin_ps | 47 | 48 | 46 |
| entry_setup_margin_ps | 28 | 25 | 30 |
| power_uw | 205 | 182 | 239 |
| energy_fj_per_bit | 8.2 | 7.3 | 9.6 |
| CPU seconds | 146 | 120 | 134 |

The entry window covers 73 to 76 ps of the 80 ps period. Against the serializer launch of 55 ps at ss, the setup margin is about 9 ps, which is short of the 15 ps that the timing budget asks for at every crossing. The limit is the path from E through L1E into PRE, because the latch output must settle before CK rises and E to Q takes about 16 ps at ss. Against the 28 ps launch at ff, the hold margin is about 35 ps.

## Crossing from the serializer

E and O leave serializer rank 3 one divider delay plus one mux delay after CK rises. An A slot starts at a falling edge of C2 and a B slot at a rising edge, and the B slot arrives later at every corner. L1E and L1O close on the next CK rise, and PRE reads L1E as soon as CK is high, so the output of L1E must also settle before that rise. The timing budget asks for 15 ps of setup and hold at every corner, with wires doubled.

### Crossing testbench

benches/crossing.sp contains the real clkgen, rank 3 as two mux2_tspc cells on C2, rank 2 as four mux2_tspc cells on C4, this stage and the real ffe_driver (pre 2, main 22, post 8, IREF 50 µA and a 50 Ω line to VDD per side). The wiring and the wire loads follow the top level, with 2 fF·wscale on each of E and O for the 10 µm leads. The pad clock swings 0 to VDD per side with 10 ps edges (20 to 80 %) through 50 Ω, and the trim code is held at 32. The duty replica is not built yet, so its clock pins are missing from CK and CKB.

The rank 2 inputs come from eight PWL sources with 10 ps edges through 200 Ω. They change one stage 3 delay plus 20 ps after each C4 rise, as rank 1 would. The dividers start in a phase that only the simulation tells, so a short first run finds the C4 phase and the main run places the sources after it (rank1_launch_ps shows where they landed). The sources carry a 48-bit sequence that repeats every 1.92 ns, in which E and O together make every combination of rise, fall and no change in both A and B slots. The run starts from zero volts with uic and a 100 ps supply ramp, and the bench times the 24 CK cycles from 1.25 ns, one period of the sequence, at the pins of this stage. Every crossing is taken at VDD/2, and every figure is the worst over the cycles.

| Figure | Meaning |
|---|---|
| e_setup_ps, o_setup_ps | CK rise minus the last E (O) crossing before it |
| e_hold_ps, o_hold_ps | First E (O) crossing after a CK rise minus that rise |
| l1e_setup_ps, l1o_setup_ps | CK rise minus the crossing of the L1E (L1O) output that the change caused, over the changes that the latch passed |
| entry_setup_ps, entry_hold_ps | Worst of the four setups, and of the two holds |
| a_slot_setup_ps, b_slot_setup_ps | Worst pin or L1 setup over the A slots, and over the B slots |
| l1_missed | E and O changes that L1E or L1O did not pass until it opened again |
| order_errors | Wrong PRE bits of 48 (bits_compared), sampled mid-UI with the even bit in the CK-high slot, at the best alignment to the sent sequence |
| clock_to_pre_ps | Mean CK to PRE delay, which places the samples |

A swapped pair or a slip of one UI gives 18 order errors at every alignment.

### Crossing results

All figures come from transistors (schematic netlists of every leaf cell in the bench) in bench crossing, run with `signoff sim signoff/bastap.toml crossing --corner CORNER`, and with `--at wscale=2` for the doubled wires. A run takes 200 to 235 CPU seconds.

| Figure | tt | ss | ff | tt, wscale=2 | ss, wscale=2 | ff, wscale=2 |
|---|---|---|---|---|---|---|
| e_setup_ps | 30.9 | 14.0 | 41.8 | 19.0 | 10.7 | 33.6 |
| o_setup_ps | 31.2 | 14.4 | 42.0 | 19.2 | 9.4 | 33.8 |
| e_hold_ps | 38.1 | 50.4 | 30.1 | 46.9 | 0.3 | 36.3 |
| o_hold_ps | 38.2 | 50.4 | 30.1 | 47.0 | 1.1 | 36.3 |
| l1e_setup_ps | 16.9 | 8.5 | 30.5 | -3.1 | 16.4 | 19.6 |
| l1o_setup_ps | 20.3 | -3.8 | 32.8 | 5.3 | -7.4 | 23.4 |
| entry_setup_ps | 16.9 | -3.8 | 30.5 | -3.1 | -7.4 | 19.6 |
| entry_hold_ps | 38.1 | 50.4 | 30.1 | 46.9 | 0.3 | 36.3 |
| a_slot_setup_ps | 27.1 | 10.2 | 31.1 | 13.9 | -7.4 | 27.1 |
| b_slot_setup_ps | 16.9 | -3.8 | 30.5 | -3.1 | 9.4 | 19.6 |
| l1_missed | 0 | 5 | 0 | 0 | 15 | 0 |
| order_errors | 0 | 4 | 0 | 0 | 5 | 0 |
| bits_compared | 48 | 48 | 48 | 48 | 48 | 48 |
| clock_to_pre_ps | 15.0 | 20.1 | 11.6 | 20.8 | 27.2 | 15.3 |
| rank1_launch_ps | 63.1 | 77.9 | 52.6 | 69.6 | 87.3 | 57.2 |
| CPU seconds | 223 | 210 | 232 | 205 | 198 | 229 |

E and O arrive 30 to 66 ps after CK rises at wscale 1, later than the 28 to 55 ps that this stage was designed for. At tt and ff, and at ff with doubled wires, every crossing keeps more than 15 ps, but tt passes by only 1.9 ps on L1E. At ss the crossing fails:

- A falling E or O in a B slot arrives 66 ps after CK rises (36 ps from CK to the rising C2 edge and about 29 ps through rank 3), which leaves 14.0 ps at the pins, 1.0 ps short. Every other change arrives between 50 and 56 ps.
- L1E and L1O need about 17 ps from D to Q, so five of the 28 changes were not passed before the latch closed, and four PRE bits were wrong.
- One late change that L1O did pass settled 3.8 ps after CK rose, and even the changes that arrive at 50 to 56 ps leave the L1E output only 8.5 ps before CK rises, 6.5 ps short.

With the wires doubled at tt, no bit is lost, but the L1E output settles 3.1 ps after CK rises, 18.1 ps short. With the wires doubled at ss, the falling B-slot edge arrives 0.3 ps after the CK rise that should capture it, which the bench reports as a hold of 0.3 ps. Fifteen of the 28 changes are then passed one cycle late and five bits are wrong, and the L1 figures of that run describe the late captures rather than the intended ones.

### Proposed fix

The arrival of E and O moves from 30 ps (ff, A slot) to 80 ps (ss with doubled wires, B slot) after CK rises, and all of that spread is gate delay that tracks the corner. The capture edge is fixed to CK, so it cannot follow. Two changes are proposed, and neither has been simulated:

1. Clock the whole stage (and the duty replica) from CK and CKB delayed by two inverters per phase, about 12, 15 and 20 ps at ff, tt and ss (the CK to PRE delay of the stage is a fair measure of two such stages). Every latch and selector moves with it, so the taps stay aligned. Adding these delays to the measured figures gives about 17 ps of L1E setup at ss, 32 ps at tt and 18 ps at tt with doubled wires, and leaves 18 ps of hold at ff. The buffers add a duty error of their own, which the replica sees if it is clocked from the same delayed clock.
2. Bring the falling edge of the rank 3 B slot to the others, about 11 ps at ss. When C2 rises, the pull-up of the B branch and the pull-down of the A branch both switch on the mux's own SB, one inverter after C2, so the two branches fight until SB falls. Feeding rank 3 a complementary C2 from stage 1, so that both branches switch together, should remove most of that delay. Together with the first change this gives an estimated 15 to 19 ps of L1E setup at ss with doubled wires, against about 8 ps with the first change alone.

Making stage 1 and rank 3 faster without the delayed clock would need E and O about 20 ps earlier at ss (30 % of the path), which does not look reachable.

## Not yet run

- Doubled wires (`--at wscale=2`).
- Threshold mismatch, and the clock from the real ckbuf instead of PULSE sources.
- A check for glitches on the taps inside a slot. The search judges bits at mid-UI and crossing times only.
