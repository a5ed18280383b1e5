# Rank 3 into ffe_delay misses at ss with doubled wires

## What failed

With the junction areas on every device, the crossing bench at ss with `--at wscale=2` got much worse than the -16.3 ps of L1E setup recorded before them. The latest change of E reached the stage only 6.5 ps before CKD rose, 14 changes were not passed by L1E or L1O until they opened again, and 10 of 48 PRE bits were wrong. At ff with wires at 1 the hold was 22.6 ps, so 7.6 ps of hold room was left for a fix.

## Cause

Three things added up, and they were found in that order.

- The B slot of rank 3 was the slowest. Stage 1 of the divider raises C2 through four switching stages (B, D, QB, Q) but lowers it through three, so C2 rose 9 ps after it fell at ss with doubled wires. In the mux, the falling edge of Y in a B slot waits for the mux's own SB and then pulls ym up through a 6-fin pmos stack, which took about 35 ps from C2 against 25 ps for the other edges.
- L1E and L1O open on the falling edge of CKD, and E and O reach them at about that time at ss with doubled wires. Every change then leaves the latch one clock-to-Q delay after the opening edge, whatever time it arrived, and that delay (about 26 ps with 8-fin latches) left at most 40 − 26 = 14 ps before the closing edge. No move of E, and no stretch of ck_delay, can buy more than that, because the opening edge moves with CKD.
- A few changes of E and O arrived up to 10 ps later than the others of the same slot and direction, always a rising Y in a B slot that follows a B slot of the other value. The inner node of the B pull-up stack (m3) is left at VDD when lb rises in the A slot, and when SB turns the stack on it falls with ym and pulls lb down by about 0.1 V through the gate capacitance of the 18-fin pmos. The weaker lb then slows the B pull-down. A stronger keeper does not stop it, because the kick comes while ym falls.

## Attempts

Every attempt below is the crossing deck as `signoff sim signoff/bastap.toml crossing` composes it at ss with `--at wscale=2` and at ff, with the named cell netlists swapped in and run directly in ngspice, from transistors. "ss2" is ss with wscale 2. The first three rows predate the junction areas.

| Attempt | Change | L1E setup, ss2 (ps) | Bits wrong, ss2 | Hold, ff (ps) |
|---|---|---|---|---|
| Before junctions, design as it was | | -16.3 | 2 | 18.7 |
| Before junctions, mux | B pull-up 10 fins, SB pull-down 6 fins | 4.3 | 0 | not run |
| Before junctions, mux and divider | as above, and divider QB nmos 4, Q pmos 12, D pull-up 4 | 10.8 | 0 | not run |
| With junctions, design as it was | | -6.7 | 10 | 22.6 |
| 1 | B pull-up 12, SB 6/8; divider QB nmos 3, Q pmos 10, D pull-up 4 | -21.1 | 8 | 22.1 |
| 2 | as 1, divider QB 3/4 and Q 14/10 | -9.0 | 2 | not run |
| 3 | as 2, flip-flops and B latch on a local clock two inverters behind S | -5.0 | 3 | not run |
| 4 | as 3, mux stacks 10 to 14 fins, output 10/16 | -1.8 | 1 | 20.9 |
| 5 | as 4, latch_hr 12 fins at the input and output | 3.2 | 0 | not run |
| 6 | as 5, divider QB 4/5, Q 18/13 and a stronger core | 5.2 | 0 | 18.5 |
| 7 | as 5, ck_delay load 7 fF instead of 4.5 fF | 6.4 | 0 | not run |
| 8 | as 6, divider skewed to a fast C2 rise (QB 2/6) | -16.5 | 0 | 16.2 |
| 9 | local clock dropped again, faster A flip-flop output, divider QB 3/6, Q 20/12, ck_delay 7 fF | 8.3 | 0 | 18.2 |
| 10 | as 9, SB 12/16, A pull-down 10, B pull-up 18, output 14/22, ck_delay 8 fF | 10.2 | 0 | 18.4 |
| 11 | as 10, divider QB 4/7, Q 22/14, D stage 6/5/5 | 10.7 | 0 | 18.6 |
| 12 | as 11, latch_hr 16 fins at the input and output | 12.8 | 0 | 18.5 |
| 13 | as 12, B latch keeper 3 fins and its inverter 2 fins | 12.5 | 0 | not run |
| 14 | as 12, two more inverters before the B latch | 12.8 | 0 | 18.5 |
| 15 | as 12, B pull-up 10 fins | 9.7 | 0 | not run |
| 16 | as 12, B pull-up 12, B pull-down 8, keeper 2 | 11.2 | 0 | not run |
| 17 | as 12, a 2-fin nmos from m3 to VSS and a 2-fin pmos from m4 to VDD, both gated by lb | 16.6 | 0 | 17.1 |
| 18 | as 17 with ck_delay back at 4.5 fF | 13.9 | 0 | 19.6 |
| 19 | as 18, divider QB pmos 5 fins, ck_delay 6 fF | 16.8 | 0 | 18.7 |
| 20 | as 19, divider flip-flop back at 3 fins (the lane's operating point failed at ss with the 6/5/5-fin third stage, and with 4/4/4 and 5/4/4 as well) | 14.6 | 0 | not run |
| 21 | as 20, ck_delay 7 fF | 15.6 | 0 | see the ffe_delay user guide |

Attempts 13 and 14 ruled out a weak keeper and a race between the B flip-flop and the closing latch, and attempts 15 and 16 traded the late rising Y for a later falling one. Attempt 3 made the O changes of some A slots late, because the A flip-flop then captured two inverters after S and its output reached the mux just as the A slot began. Attempt 8 overshot, so that C2 fell 17 ps after it rose. Attempts with a one-inverter A flip-flop output, a 6/4-fin B latch input or a 16/14-fin latch output changed nothing measurable, and a ck_delay load of 11 fF moved CKD 2.2 ps later but the L1E setup only 1.6 ps, because L1E then opened later too.

## Fix

Attempt 21 is the design. It keeps at least 15.6 ps of setup and 18.9 ps of hold in all six crossing runs (tt, ss and ff with wscale 1 and 2), with no wrong bit. Those runs, the lane at ss with doubled wires and at ff, and the duty bench are in the ffe_delay user guide (Crossing results, and Lane and duty with the fix). The duty bench at ss misses the duty row with this design (the failure note Duty mismatch at ss grows with the rank 3 fix).

- mux2_tspc makes SB with a 12/16-fin inverter, pulls ym up through 10-fin (A) and 18-fin (B) pmos stacks and down through 10-fin (A) and 6-fin (B) nmos stacks, and drives Y with a 14/22-fin inverter. The A flip-flop's output inverters are 2, 2 and 4/6 fins, so that A settles well before S falls. Two 2-fin clamps gated by lb hold the inner node of the idle B stack at its rail.
- div2_tspc keeps its 3-fin flip-flop and gets a 5/7-fin then 22/14-fin output buffer. C2 now falls 3 ps before it rises at ss with doubled wires (9 ps after it before). A larger third stage of the flip-flop was faster, but the operating point of the lane deck (the lane bench's own start options, run directly in ngspice at ss with wscale 1 and 2) no longer converged with it.
- latch_hr has 16-fin input inverter, pass gate and output inverter, which shortens the clock-to-Q delay from the opening edge.
- ck_delay loads its first stage with 7 fF·cscale instead of 4.5 fF, which moves CKD about 2 ps later at ss with doubled wires.

Attempts 7 and 10 to 17 loaded the first stage of ck_delay with 8 fF·cscale. With 8 fF, trim code 127 at ss left CKD a low phase so short that the duty replica output DY stopped toggling, which the duty characterization of the model in the lane bench reads. It toggles with 7 fF, 6 fF and 4.5 fF (that deck run directly in ngspice at ss with wires at 1), although at 7 fF the replica's duty at code 127 is already distorted by 70 ps against 34 ps at 4.5 fF. Because L1E is mostly limited by its own delay from the opening edge at ss with doubled wires, a later CKD buys less there than it costs in hold at ff.

## Open points

Some O changes of A slots still arrive up to 5 ps later than the others at ss with doubled wires. They do not set the worst setup, and their cause was not traced.

At ss with doubled wires, `signoff sim signoff/bastap.toml lane --corner ss --at wscale=2` stops in the model's duty characterization, because at trim code 127 CK itself no longer falls below 0.14 V, so CKD and DY stop toggling. This happens with the junction areas and the former timing cells as well (the same deck run directly in ngspice). The transistor lane at the chosen codes was therefore run through the bench lane_chosen (see the ffe_delay user guide).
