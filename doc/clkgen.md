# Clock generator

The clock generator buffers the 12.5 GHz pad clock into CK and CKB, trims their duty cycle, and divides CK by 2, 4, 8 and 16 for the serializer and the logic. It is built from three leaf cells (ckbuf, dcc_trim and div2_tspc), and the level is spice/clkgen.sp.

```
.subckt clkgen CKP CKN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CK CKB C2 C4 C8 WCK VDD VSS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | in | 12.5 GHz differential pad clock, 0 to VDD per side |
| TRIM6 to TRIM0 | in | Duty trim code, static, 64 at nominal (TRIM6 is the MSB) |
| CK, CKB | out | 12.5 GHz clock for ffe_delay (whose ck_delay drives the latches, the selectors and the duty replica) and divider stage 1. CK follows CKP. |
| C2 | out | 6.25 GHz for serializer rank 3 |
| C4 | out | 3.125 GHz for rank 2 |
| C8 | out | 1.5625 GHz for rank 1 |
| WCK | out | 781.25 MHz word clock for rank 0 and the logic |
| VDD, VSS | supply | 0.7 V |

The CK spine (20 µm, 4 fF·wscale per phase) is not part of the level and must be added by the level above. The level adds 5 µm of wire (1 fF·wscale) on CK and on each divider link.

## Clock buffer

Each phase of ckbuf is a chain of four inverting stages from its pad input to its output. The first two stages (outputs SP1 and SP2, or SN1 and SN2) are skewed: a 16-fin pmos pulls up through an ideal 3 kΩ·rscale resistor, and a 12-fin nmos pulls down directly. Their rising edges are slow and carry the trim, and because one skewed stage acts on each pad edge, the chain stays balanced at nominal code. The last two stages square the edges and drive the load (8/6 fins, then 28/20 fins). Weak cross-coupled inverters join the two phases at the third stage (2 fins) and at the outputs (4 fins), so CK and CKB cross close together.

The resistor is used because the trim step of a plain skewed inverter changes by a factor of four to five between ss and ff. With the resistor, the step follows mostly the R and C spreads. The first cut had 6 kΩ behind an 8-fin pmos. With junction areas on every device its skewed nodes no longer finished their rise within a half period at ss, so the resistor was halved and the pmos doubled (failure note Clock buffer rise too slow at ss with the junctions).

The skewed nodes still do not reach the rail at ss. The design review measured peaks of 0.567 and 0.565 V of 0.665 V at code 64, and a CKP edge delayed by 2 ps moved the same CKD edge by 2.52 ps and the next one by −1.08 ps (Design review, Review of the trained slice, T4). The architecture asks that every node of the clock path settle within its half period at ss, so that a displaced edge moves the next ones by under 0.2 ps. That is not met yet, and no kept bench measures it (signoff/pending, clock_path_memory_ss).

## Duty trim

dcc_trim hangs seven binary-weighted switched-capacitor banks on the skewed nodes. Each bit is a capacitor to a switch node that an nmos_lvt switch grounds when the bit is on. The code banks sit on SP1 and SN2, and the complement banks (through seven 1-fin inverters) sit on SP2 and SN1, so every bit moves both edges of both phases in the same direction. One always-on LSB on SP2 and SN1 balances the banks at code 64.

A higher TRIM code makes the high phase of CK, and so of CKD, longer (and that of CKB shorter). The UI mismatch (high time minus low time) rises with the code.

| Bit | Capacitors on each skewed node | Switch |
|---|---|---|
| 0 | 51.8 aF·cscale | 1 fin |
| 1 | 77.2 aF·cscale | 1 fin |
| 2 | 117.6 aF·cscale | 1 fin |
| 3 | 184.3 aF·cscale | 1 fin |
| 4 | one unit of 313.2 aF·cscale | 2 fins a unit |
| 5 | two units | 2 fins a unit |
| 6 | four units | 2 fins a unit |
| Always on (SP2, SN1) | 51.8 aF·cscale | 1 fin, gate at VDD |

An off bit leaves its capacitor in series with what its switch node carries (the 0.15 fF·wscale wire and the switch's drain junction), so a bit adds only C²/(C + Cnode) when it turns on. Bits 0 to 3 are sized so that this is binary at ss (cscale 1.1) with the wire and a 1-fin junction, because the step limit applies at ss. Bits 4 to 6 are built from equal units, each with its own switch and switch node, so bit 6 weighs exactly twice bit 5 and four times bit 4 at every corner and wire scale. The unit is sized at 0.985 of 16 LSB by the same rule. A larger Cnode (wires doubled, or cscale 0.9 at ff) takes more weight from the small bits than from the unit, which makes the steps at the unit carries (15 to 16, 31 to 32, 63 to 64, 95 to 96) larger, but never backward (failure note Duty trim step backward at code 64 with the junctions).

The lane holds the code at 64. The duty loop of the logic moves it.

## Divider

clkdiv16 is four div2_tspc stages in a chain, each clocked by the output of the one before, so every stage toggles on the rising edge of the faster clock. The cell is a nine-transistor TSPC flip-flop whose inverting output is fed back to its input, followed by two inverters (5p/7n fins, then 22p/14n fins). The same cell is used for all four stages. Stage 1 sets the timing of serializer rank 3 into ffe_delay, so the cell is sized for it. A rising output passes four switching stages of the cell and a falling one only three, so the first inverter pulls QB down through 7 fins against 5 fins up. The flip-flop itself keeps its 3-fin devices (2 fins on the input pull-down), because with a 5- or 6-fin third stage the operating point of the whole lane no longer converged at ss. With these sizes C2 falls about 3 ps before it rises at ss with doubled wires (failure note Rank 3 into ffe_delay misses at ss with doubled wires). That small lead of the fall is wanted, because the A slots that start on it have more hold room at ff than the B slots (see the ffe_delay user guide, Crossing from the serializer).

The divider has no reset. In the benches the supply ramps from zero under a running clock, and every stage divides from the first edges.

## Results

### clkgen bench

benches/clkgen.sp holds the level with the buffer and the trim on one supply and the four dividers on another, so that the power budget can read the two apart. It drives CKP and CKN from 0 to VDD with 10 ps edges (20 to 80 %) through 50 Ω, holds the code at 64 with DC sources and loads the outputs as follows:

| Net | Load in the clkgen bench |
|---|---|
| CK, CKB | 4 fF·wscale spine and 12 fF, an estimate for the clock pins, which overstates the first stage of ck_delay that CK now drives |
| C2 | 2 mux2_tspc clock pins at 2 fF and 2 fF·wscale of wire |
| C4 | 4 pins and 2 fF·wscale |
| C8 | 8 pins and 2 fF·wscale |
| WCK | 16 pins, 3 fF for the logic clock input and 2 fF·wscale |

Each divider's next stage is real, inside the level. Duty is averaged over 16 periods after 3 ns. The UI mismatch at codes 0, 64 and 127 comes from a second run of 1.2 ns at each code, measured at CK over six periods.

The figures below are from transistors (schematic netlists of the leaf cells with junction areas, no layout, wscale 1), on revision 7767260, one run a corner: `signoff sim signoff/bastap.toml clkgen --corner CORNER --out build/runs/pg_clkgen_CORNER`.

| Figure (clkgen bench, code 64) | tt | ss | ff |
|---|---|---|---|
| ck_duty_pct (%) | 50.99 | 51.87 | 50.60 |
| ckb_duty_pct (%) | 51.20 | 52.33 | 50.75 |
| ck_skew_ps, CK rising against CKB falling | −0.35 | −1.13 | −0.13 |
| c2_delay_ps | 30.1 | 41.0 | 22.6 |
| c4_delay_ps | 61.5 | 84.3 | 46.1 |
| c8_delay_ps | 97.3 | 134.2 | 72.5 |
| wck_delay_ps | 142.1 | 197.7 | 105.0 |
| wck_freq_mhz | 781.25 | 781.25 | 781.25 |
| ckbuf_power_uw (buffer and trim) | 443.8 | 379.0 | 508.1 |
| divider_power_uw | 120.2 | 106.7 | 137.7 |
| clkgen_power_uw | 564.1 | 485.7 | 645.8 |
| ui_mismatch_ps at CK, code 0 / 64 / 127 | −6.43 / 1.64 / 9.54 | −13.95 / 2.94 / 19.68 | −4.16 / 1.03 / 6.12 |
| Wall seconds of the run | 67 | 61 | 53 |

The power budget in the datasheet reads ckbuf_power_uw and divider_power_uw from this bench at tt (`make power`, revision 6dd0c82), and its 443.8 and 120.2 µW (564.0 µW together) agree with the tt run above. Both count the same two supplies under the same stimulus, the running clock at code 64. The capacitors that stand for the clock pins are charged from these supplies (CK and CKB from the buffer's, C2 to WCK from the divider's), so the budget counts the clock pins' switching here. The serializer and ffe_delay benches drive their clock pins from ideal sources and leave that power out, so it is not counted twice.

### dcc_range bench

The trim is measured in dcc_range at CKD, the clock that the latches, the selectors and the duty replica use. The bench holds clkgen with its dividers and estimated serializer and logic loads, the whole ffe_delay level (ck_delay, seven latches, three tap selectors and the replica) with 2 fF·wscale of wire and 1.5 fF of predriver input on each tap, and the duty detector on DY and DYB. The code counts from 0 to 127, four CK periods a code, and each figure is the mean of two consecutive periods, because divider stage 1 makes alternate periods differ by about 0.15 ps (failure note Trim LSB measured at half its weight). ui_mismatch_ps is CKD high time minus CKD low time.

The figures below are from transistors (schematic netlists of the leaf cells with junction areas, no layout, wscale 1), on revision 7767260: `signoff sim signoff/bastap.toml dcc_range --corner CORNER --out build/runs/pg_dcc_range_CORNER`.

| Figure (dcc_range bench, at CKD) | tt | ss | ff |
|---|---|---|---|
| ui_mismatch_ps at code 0 | −8.56 | −16.83 | −5.91 |
| ui_mismatch_nominal_ps (code 64) | −0.52 | 1.44 | −0.69 |
| ui_mismatch_ps at code 127 | 7.33 | 19.00 | 4.40 |
| Range about code 64, trim_range_up_ps / trim_range_down_ps | +7.85 / −8.04 | +17.56 / −18.27 | +5.09 / −5.22 |
| Mean step, trim_step_mean_ps | 0.125 | 0.282 | 0.081 |
| Largest step, trim_step_max_ps (codes) | 0.170 (39 to 40, and the same at 55, 71, 87 and 103) | 0.380 (7 to 8) | 0.130 (87 to 88) |
| Smallest step, trim_step_min_ps (codes) | 0.090 (111 to 112) | 0.185 (64 to 65) | 0.060 (80 to 81, 86 to 87, 109 to 110) |
| Step from code 63 to 64 | 0.120 | 0.270 | 0.110 |
| CPU seconds of the run | 415 | 431 | 417 |

Every step is positive at every corner, so the trim is monotonic, and the largest step at ss is 0.380 ps, under the 0.4 ps of the duty budget. The range about code 64 misses the ±8 ps asked for at ff (+5.09 / −5.22 ps) and, by 0.15 ps on the long side, at tt (+7.85 ps). The ff shortfall is listed in signoff/pending (dcc_trim_range_ff), and the tt one is not. A larger trim would raise the ss step over 0.4 ps, because ck_delay passes a change of CK's high time on to CKD with a gain of about 1.46 at ss (Design review, Review of the trained slice, T4) against about 1.0 at ff (failure note ck_delay multiplies the duty error at ss). These figures are the same as those of the runs recorded when the unit banks went in (failure note Duty trim step backward at code 64 with the junctions), and as those of `make wires` on revision ff28e37.

The UI mismatch at CKD against the code, every eighth code:

| Code | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0 | −8.56 | −16.83 | −5.91 |
| 8 | −7.53 | −14.21 | −5.25 |
| 16 | −6.54 | −11.83 | −4.61 |
| 24 | −5.51 | −9.49 | −3.95 |
| 32 | −4.54 | −7.22 | −3.30 |
| 40 | −3.50 | −5.03 | −2.64 |
| 48 | −2.53 | −2.90 | −2.00 |
| 56 | −1.50 | −0.70 | −1.34 |
| 64 | −0.52 | 1.44 | −0.69 |
| 72 | 0.51 | 3.56 | −0.04 |
| 80 | 1.48 | 5.65 | 0.61 |
| 88 | 2.50 | 7.83 | 1.27 |
| 96 | 3.47 | 10.00 | 1.90 |
| 104 | 4.49 | 12.22 | 2.56 |
| 112 | 5.44 | 14.45 | 3.18 |
| 120 | 6.47 | 16.84 | 3.85 |
| 127 | 7.33 | 19.00 | 4.40 |

A least-squares fit of the 128 codes to an offset plus seven bit weights gives the weights below (ps). The fit leaves at most 0.03 ps at tt, 0.44 ps at ss and 0.02 ps at ff. At ss the mean step over 16 codes runs from 0.31 ps near code 0 down to 0.27 ps near code 64 and back to 0.30 ps near the top, which a fixed weight per bit cannot follow. Bits 4 to 6 come out in the ratio 1 : 2 : 4 within 2 % at every corner, as the equal units intend.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | offset |
|---|---|---|---|---|---|---|---|---|
| tt | 0.120 | 0.245 | 0.499 | 1.027 | 1.999 | 3.997 | 8.000 | −8.54 |
| ss | 0.269 | 0.557 | 1.140 | 2.308 | 4.488 | 8.922 | 17.491 | −16.38 |
| ff | 0.077 | 0.155 | 0.319 | 0.660 | 1.295 | 2.599 | 5.205 | −5.90 |

### trim_weights bench

benches/trim_weights.sp gives the single-bit weights in under a minute. It runs the dcc_range circuit at code 0, at each bit alone and at code 127, and prints each bit's weight against code 0. The figures below are from transistors on revision 7767260: `signoff sim signoff/bastap.toml trim_weights --corner CORNER --out build/runs/pg_trim_weights_CORNER`.

| trim_weights bench (ps) | tt | ss | ff |
|---|---|---|---|
| trim_weight_ps_bit0 | 0.122 | 0.326 | 0.075 |
| trim_weight_ps_bit1 | 0.249 | 0.657 | 0.154 |
| trim_weight_ps_bit2 | 0.506 | 1.313 | 0.317 |
| trim_weight_ps_bit3 | 1.036 | 2.610 | 0.659 |
| trim_weight_ps_bit4 | 2.019 | 4.975 | 1.300 |
| trim_weight_ps_bit5 | 4.031 | 9.580 | 2.611 |
| trim_weight_ps_bit6 | 8.038 | 18.268 | 5.217 |
| ui_mismatch_ps at code 0 / 64 / 127 | −8.56 / −0.52 / 7.34 | −16.83 / 1.44 / 19.11 | −5.91 / −0.69 / 4.40 |
| CPU seconds of the run | 40 | 38 | 35 |

The single-bit weights are taken against code 0, where the step at ss is largest, so at ss they run up to 21 % above the fitted weights (bit 0). At tt and ff they agree with the fit within about 2 %. The code 0 and 127 figures agree with dcc_range within 0.11 ps, and the code 64 figure is the same.

## Known limits

- At code 64 the UI mismatch at CKD is −0.52, +1.44 and −0.69 ps at tt, ss and ff (dcc_range), not zero. The duty loop trims it, but the transistor lane holds TRIM at 64 and so runs with this error (Design review, Review of the trained slice, T1).
- The range about code 64 is +5.09 / −5.22 ps at ff and +7.85 / −8.04 ps at tt, short of ±8 ps.
- With doubled wires, `make wires` on revision ff28e37 gave a largest step of 1.53 ps at ss, every step still positive, and a range of +4.04 / −4.24 ps at ff (doc/wires_doubled.md, signoff/pending, dcc_trim_wires_doubled). Those runs were not repeated here.
- The skewed nodes of ckbuf do not reach the rail within a half period at ss (Design review, Review of the trained slice, T4), and no kept bench measures the settling or the jitter gain.
- Start-up was simulated from a powered-down state only. The divider was not started from forced internal states.
- The loads of the serializer and the logic are estimates, not the cells themselves, and the clkgen bench's 12 fF on CK and CKB overstates ck_delay's first stage.

## Running the benches

The benches need the netlists of the leaf cells (`make netlist`). A clkgen run takes about one CPU minute a corner, a trim_weights run under one CPU minute and a dcc_range run about seven. Run them with `make netlist` and, for example, `signoff sim signoff/bastap.toml clkgen --corner ss`.
