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

## Not yet run

- Doubled wires (`--at wscale=2`).
- Threshold mismatch, and the clock from the real ckbuf instead of PULSE sources.
- The crossing from the real serializer rank 3, which will replace the PWL sources.
- A check for glitches on the taps inside a slot. The search judges bits at mid-UI and crossing times only.
