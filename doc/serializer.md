# Serializer

The serializer turns the 32-bit word from the logic into the even and odd 12.5 Gb/s streams (E and O) that feed ffe_delay. It is a binary tree of 30 two-to-one cells in four ranks, each rank clocked by one output of clkgen. Ranks 0 to 2 use mux2_latch, which latches only its B input, and rank 3 uses the retiming mux2_tspc. The level is spice/serializer.sp.

```
.subckt serializer D0 D1 ... D31 WCK C8 C4 C2 E O VDD VSS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| D0 to D31 | in | Word from the logic, launched on the rising edge of WCK and held until the next launch. Dn is the n-th bit sent. |
| WCK | in | 781.25 MHz, selects rank 0 (16 cells) |
| C8 | in | 1.5625 GHz, selects rank 1 (8 cells) |
| C4 | in | 3.125 GHz, selects rank 2 (4 cells) |
| C2 | in | 6.25 GHz, selects rank 3 (2 cells) |
| E | out | Even bits D0, D2, ..., D30 at 12.5 Gb/s, CMOS rail to rail |
| O | out | Odd bits D1, D3, ..., D31 at 12.5 Gb/s, changing together with E |
| VDD, VSS | supply | 0.7 V |

Every clock pin loads its clock with about 2.0 fF at tt. This was found from the charge drawn over one S edge of a single cell in a scratch transient, which is not kept as a bench.

## Routes

The level loads its clock runs and rank nets with estimated routes at 0.2 fF/µm, each times wscale. The estimates are `.param` lines at the top of spice/serializer.sp.

| Parameter | Net | Length | Load at wscale 1 |
|---|---|---|---|
| serializer_wck_run | WCK along the 16 cells of rank 0 | 20 µm | 4 fF |
| serializer_c8_run | C8 along the 8 cells of rank 1 | 10 µm | 2 fF |
| serializer_c4_run | C4 along the 4 cells of rank 2 | 5 µm | 1 fF |
| serializer_c2_run | C2 to the 2 cells of rank 3 | 5 µm | 1 fF |
| serializer_rank0_net | each R0_r, half the rank 0 row on average, since R0_r and R0_(r+8) meet at one rank 1 cell | 10 µm | 2 fF |
| serializer_rank1_net | each R1_r | 5 µm | 1 fF |
| serializer_rank2_net | each R2_r | 5 µm | 1 fF |

The top level (spice/bastap.sp) adds the routes between the blocks in the same way: WCK from the divider to rank 0, the duty detector and the logic's clock root (bastap_wck_route, 10 µm), each word bit from the logic (bastap_word_line, 30 µm) and the E and O leads to ffe_delay (bastap_stream, 10 µm). clkgen carries 5 µm on C2, C4 and C8 between its stages. The crossing bench, the serializer and mux_settle benches and the model's block decks read these parameters from the levels, so an edit of an estimate moves the lane, the benches and the model together. Before the routes were added, the level carried no wire, and the top level none on WCK, so doubled wires left these nets unchanged.

## mux2_tspc

```
.subckt mux2_tspc A B S Y VDD VSS
```

Both inputs are retimed by TSPC flip-flops on the rising edge of S. The A flip-flop is passed to the output while S is low. The B flip-flop is passed through a latch that is transparent while S is low, so B is selected while S is high. Each input is therefore stable for the whole phase in which it is selected, and no slot starts with a runt of the previous bit. The cell makes its own inverted select (SB).

The mux is a pair of clocked inverters onto an internal node (ym), followed by an output inverter of 14 nmos and 22 pmos fins. The output is sized for rank 3, which drives one latch_hr input (a 16+16-fin inverter) and 10 µm of wire (2 fF·wscale). The cell is used in rank 3 only, where E and O must leave on the C2 edges alone.

Rank 3 sets the timing into ffe_delay, so the cell is sized to bring its four output edges close together. Two of them follow S directly (Y falling in an A slot, through the A pmos stack, and Y rising in a B slot, through the B nmos stack), and two follow SB, one inverter later (Y rising in an A slot and falling in a B slot). The table gives the stacks and the reason for each size.

| Devices | Fins | Reason |
|---|---|---|
| SB inverter | 12 n, 16 p | SB starts two of the four edges, so it must switch fast under its load of 30 fins |
| A stack, pmos and nmos | 10 and 10 | A slot edges within 2 ps of each other |
| B stack, pmos | 18 | Y falling in a B slot waits for SB and then pulls ym up through two pmos |
| B stack, nmos | 6 | Y rising in a B slot follows S alone and was the fastest edge |
| Output inverter | 14 n, 22 p | E carries 4 fF of wire at wscale 2 |
| A flip-flop output inverters | 2, 2, then 4 n and 6 p | A must settle before S falls, also at ss with doubled wires |
| Clamps on the B stack, gated by lb | 2 n and 2 p | see below |

The inner node of the B pmos stack is left at VDD whenever lb rises during an A slot. When SB then turns the stack on in the B slot, that node falls with ym and pulls lb down by about 0.1 V through the gate capacitance of the 18-fin pmos, and the B pull-down weakens. Without the clamps, those B slots came out up to 10 ps late at ss with doubled wires. A 2-fin nmos from that node to VSS, and a 2-fin pmos from the inner node of the nmos stack to VDD, both gated by lb, hold the idle stack's inner node at its rail. They conduct only in the direction that the selected branch is driving, so they never fight it.

Two inverters are placed between each flip-flop and the mux or latch that reads it. At the rising edge of S a TSPC output can move (or glitch) about two gate delays after the edge, while the nmos side of the closing latch and of the A clocked inverter is switched off by SB, one inverter delay after the edge. The extra stages keep every flip-flop change behind that edge.

The flip-flops are dynamic. At rank 0 a stage holds its node for up to 640 ps (a WCK phase), which the ss run covers only through its decoded word.

## mux2_latch

```
.subckt mux2_latch A B S Y VDD VSS
```

Rank 0 reads the word straight from the logic's flip-flops, which hold every bit from the launch after one WCK rise to the launch after the next (119 to 410 ps after the rise at the logic's flow corners, plus the word source's 16 ps, see the logic flow page). The inputs of ranks 1 and 2 are outputs of the rank before, which change only one divider delay and one clock-to-output delay after a rising edge of the cell's own clock. In all three ranks A is therefore stable for the whole low phase of S, in which it is selected, and it is passed to the mux without retiming. B is selected in the high phase, at whose start the inputs change, so B goes through a latch that is transparent while S is low and holds from the rising edge of S. The latch and its keeper are sized as in mux2_tspc's B latch (3 and 2 fins, 1-fin keeper), and a 1-fin inverter buffers B into the latch. The mux is smaller than in mux2_tspc, because ranks 0 to 2 drive only the next rank: its clocked inverters have 6 fins a device, the output inverter 8 nmos and 12 pmos fins, and SB comes from a 4/6-fin inverter. The cell has 24 devices against the 52 of mux2_tspc, so the 28 cells of ranks 0 to 2 take 784 devices out of the lane.

A mux2_latch cell sends the value that its inputs hold during the low phase, where mux2_tspc sends the value captured at the rising edge before it. A word therefore reaches E and O one WCK, one C8 and one C4 period (2.24 ns) earlier than it did through four ranks of mux2_tspc. The B latch must hold past the rising edge of S, which the divider delay and the clock-to-output delay of the rank before provide at ranks 1 and 2 and the launch delay of the logic at rank 0. A must settle before S falls.

## Bit order

Every cell sends A in the low phase of its clock and B in the high phase, so each rank interleaves its two inputs with A first. The wiring follows from that.

| Rank | Cells | Clock | Cell r inputs | Output carries |
|---|---|---|---|---|
| 0 | 16 | WCK | A = D(r), B = D(r+16) | R0_r: D(r), then D(r+16) |
| 1 | 8 | C8 | A = R0_r, B = R0_(r+8) | R1_r: bits equal to r modulo 8 |
| 2 | 4 | C4 | A = R1_r, B = R1_(r+4) | R2_r: bits equal to r modulo 4 |
| 3 | 2 | C2 | E: R2_0 and R2_2, O: R2_1 and R2_3 | E even bits, O odd bits |

E carries D0, D2, ..., D30 and O carries D1, D3, ..., D31 in that time order. E and O change together every 80 ps, and E's bit 2k is paired with O's bit 2k+1, E being the earlier bit of the pair. A word captured on a WCK rise appears on E and O 2.28 ns after that edge, from a falling edge of C2.

## Timing

Each rank captures on the rising edge of its clock. A slot of rank r starts one clock-to-output delay after an edge of the rank's own clock, and that edge follows a rising edge of the next faster clock by one divider delay. The hold margin at each crossing is therefore the divider delay plus the clock-to-output delay, and the setup margin is the rest of the faster clock's period.

Rank 0 is different because WCK is also the logic's clock and rank 0 does not retime A. The word changes one launch delay after WCK rises, which is the word's clock-to-output from the logic's flow (135, 236 and 426 ps at ff, tt and ss, flow/launch_delay.txt before its 16 ps allowance for the lane's word source). The hold margin of the B latch is that launch delay, and the setup margin of A is half the WCK period (640 ps) less the launch delay.

The flow times the word into 7 fF, the 30 µm word wire and a rank 0 input, so its clock-to-output holds only at wscale 1. With doubled wires the kit's BUFx2_ASAP7_75t_L, which drives each word bit, moves the word later by its delay slope times the 6 fF of added wire: 10.2, 15.4 and 6.9 ps at tt, ss and ff, from slopes of 1.71, 2.56 and 1.16 ps/fF on its rising edge (the word source check's runs in build/wires on revision 047eb46, the kit's transistors). The lane's word source follows that slope (the bastap overview, The lane deck). The serializer bench drives D through 200 Ω and leaves that move out, so its rank 0 setup with doubled wires is optimistic by about that much, and the lane gives the rank 0 margins with the logic's drive.

At rank 3 the slot must settle before ffe_delay captures it. The capturing CK rise comes 80 ps after the CK rise that made the selecting C2 edge, that is 80 ps less the divider delay after the C2 edge. An A slot starts at a falling edge of C2 and a B slot at a rising edge.

## Results

All figures come from transistors (schematic netlists of the leaf cells, with junction areas where a run says so) run with `signoff sim signoff/bastap.toml serializer --corner CORNER`, `mux_settle` and `crossing`. No mismatch and no extracted layout was simulated.

### Word order, rank 0 and power

benches/serializer.sp drives the four clocks from PULSE sources with 10 ps edges, each rising 15 ps after the faster one. Each source resistance is 800 Ω divided by the number of clock pins on that clock, so every pin sees the same RC. The word changes one launch delay after WCK rises, with the delay chosen by the supply of the corner. Each D pin is driven through 200 Ω with 8 ps edges and carries the top level's word wire. E and O are each loaded with 1 fF for the latch_hr input and the top level's lead. The level's own routes come with it.

Five words are sent, one per WCK cycle. Bit n of word k is bit k of n, so every pin carries its own 5-bit code and any misrouted pin gives order errors. The bench samples E and O 65 ps into each slot and compares the 128 bits of words 1 to 4 with the expected order. Word 0 is held only until the first launch, so rank 0 never reads its A half.

The figures below are from transistors (schematic netlists of mux2_latch and mux2_tspc with junction areas, no layout), with the routes of the levels, run by `make wires_runs CORNER_SLOTS=4` on a clean clone of revision 091a043, each run `signoff sim signoff/bastap.toml serializer --corner CORNER --at wscale=W` in build/wires/serializer.

| Figure | tt | tt, wscale 2 | ss | ss, wscale 2 | ff | ff, wscale 2 |
|---|---|---|---|---|---|---|
| Launch delay after WCK rises (ps) | 236 | 236 | 426 | 426 | 135 | 135 |
| order_errors (of 128 bits) | 0 | 0 | 0 | 0 | 0 | 0 |
| rank0_setup_ps | 403.8 | 403.0 | 213.8 | 212.9 | 505.0 | 504.1 |
| rank0_hold_ps | 236.2 | 237.0 | 426.3 | 427.1 | 135.0 | 135.8 |
| serializer_uw | 157.2 | 192.6 | 143.9 | 176.0 | 182.2 | 221.4 |
| CPU seconds of the run | 72 | 73 | 80 | 78 | 66 | 65 |

The hold margin at ff is the tight side, 135 ps against 15 ps. The launch delays follow the paths from the PRBS generators since the flow gave each half of the word its own output budget, which moved the ss launch from 581 to 426 ps and gave rank 0 155 ps more setup at ss. The routes raised the power at tt from 147.6 to 157.2 µW (revision 7767260, no routes, launch 284 ps), and the rank 0 margins moved only with the launch delay. The power is that of the tree alone and does not depend on the launch delay. The bench drives its clocks from ideal sources, so the divider is not part of it. With mux2_tspc in all four ranks the same bench once gave 98.1, 93.0 and 117.0 µW and took 371, 408 and 339 CPU seconds at tt, ss and ff, before the junction areas and the routes.

The rank 0 margins are the times between the 50 % crossings of D21 and WCK at the cell pins, worst of a rising and a falling bit: setup to WCK falling, where rank 0 starts to read A, and hold past WCK rising, where it latches B. The cell's own setup and hold times are not subtracted. serializer_uw is the mean power from the serializer's supply over four WCK cycles, which leaves out the power that the clock sources spend on the clock pins. At 25 Gb/s the tt figure is 6.3 fJ per bit.

### Rank 3 settle

benches/mux_settle.sp drives two rank 2 mux2_latch cells from C4 and one rank 3 cell from C2, with C4 rising 15 ps after C2. Each clock comes from a PULSE source with 10 ps edges through 200 Ω. The rank 2 inputs are driven through 200 Ω and change 40 ps after each C4 rise, as a rank 1 output would. A mux2_latch cell passes A in the C4 low phase after the rise that launched it and B in the high phase after that, so Y carries each word one C4 period earlier than the former retiming rank 2 did, and the expected pattern is the former one advanced by four slots. The rank 3 output carries 1 fF for the latch_hr input (an estimate made for the 8-fin latch, which the 16-fin latch exceeds) and the top level's E lead, and each rank 2 output its route. The bench times 21 changes of the output (8 in A slots, 13 in B slots) from the 50 % crossing of the selecting C2 edge to the output's 90 % (rising) or 10 % (falling) crossing, and prints the worst of each slot. It also prints the worst delay to the 50 % crossing (a_delay_ps, b_delay_ps), and order_errors, the slots of 44 whose level 60 ps after the slot starts differs from the expected bit. The margin is 80 ps less a 15 ps divider delay less the settle time.

The runs below are `signoff sim signoff/bastap.toml mux_settle --corner CORNER --at wscale=W` with the junction areas and the present cells (run folders build/runs/f5_ms_*). `make review` on revision 14b2f7b, whose cells are those of revision 7767260, gave the same figures to the 0.1 ps shown, and so did its runs on revision 047eb46 with the rank 2 routes (build/review), because rank 3 retimes both inputs.

| Run | a_delay_ps | b_delay_ps | a_settle_ps | b_settle_ps | a_margin_ps | b_margin_ps | order_errors | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 19.3 | 14.8 | 23.6 | 19.1 | 41.4 | 45.9 | 0 | 16 |
| ss | 25.4 | 19.9 | 32.6 | 26.0 | 32.4 | 39.0 | 0 | 18 |
| ff | 15.1 | 11.5 | 18.2 | 14.7 | 46.8 | 50.3 | 0 | 16 |
| ss, wscale 2 | 29.1 | 22.7 | 38.6 | 31.0 | 26.4 | 34.0 | 0 | 14 |

The A slot is now the slower one, because the B slot's slow edge got the larger devices. Against the former table, measured with mux2_tspc in rank 2, before the junction areas and with the first rank 3 sizes, the B slot settles 8.2 ps sooner at ss and 14.0 ps sooner at ss with doubled wires, and the A slot 5.2 ps later at ss and 1.5 ps later at ss with doubled wires.

The margin is taken to the capturing CK edge, and the setup time of latch_hr is not subtracted. The real divider delay is 19 to 45 ps rather than 15 ps, which the crossing bench includes.

### Rank 3 into ffe_delay with the routes

The crossing bench runs clkgen, rank 2, rank 3 and ffe_delay with the routes of the levels. Its runs of `make review_runs` at tt, ss and ff with wires at 1 and 2 (transistors, on a clean clone of revision 091a043) are tabled in the design review's Recorded runs, with the margins taken against CKD inside ffe_delay, as in the ffe_delay user guide (Crossing results). Every bit arrives in order and none is missed. The L1E and L1O setups at ss with doubled wires miss the 15 ps of the timing budget, against 14.7 and 15.9 ps before the routes. The loss is the C2 run alone (failure note C2 route costs the rank 3 crossing at ss), and signoff/pending lists it.

## Running the benches

Netlist the cells with `make build/xschem/mux2_tspc.spice build/xschem/mux2_latch.spice`, then run `signoff sim signoff/bastap.toml serializer --corner tt` or `signoff sim signoff/bastap.toml mux_settle --corner ss --at wscale=2`. The serializer bench takes 67 to 83 CPU seconds a corner and mux_settle 14 to 18.

Both benches set `.option rshunt=1e9`. Without it the operating point fails, because the flip-flops' dynamic nodes have no DC path. The shunt draws 0.7 nA at 0.7 V, which moves a 0.3 fF node by about 1.5 mV over a 640 ps hold.

## Open points

- mux_settle drives C2 and C4 from ideal PULSE sources, so its margins assume a 15 ps divider delay. The crossing bench, which contains the real divider, gives the true margins of rank 3 into ffe_delay (see the ffe_delay user guide, Crossing results).
- Some O changes of A slots arrive up to 5 ps later than the others at ss with doubled wires, and their cause was not traced.
