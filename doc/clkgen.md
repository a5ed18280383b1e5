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

Each phase of ckbuf is a chain of four inverting stages from its pad input to its output. The first two stages (outputs SP1 and SP2, or SN1 and SN2) are skewed: an 8-fin pmos pulls up through an ideal 6 kΩ·rscale resistor, and a 12-fin nmos pulls down directly. Their rising edges are slow and carry the trim, and because one skewed stage acts on each pad edge, the chain stays balanced at nominal code. The last two stages square the edges and drive the load (8/6 fins, then 28/20 fins). Weak cross-coupled inverters join the two phases at the third stage (2 fins) and at the outputs (4 fins), so CK and CKB cross close together.

The resistor is used because the trim step of a plain skewed inverter changes by a factor of four to five between ss and ff. With the resistor, the step follows mostly the R and C spreads.

## Duty trim

dcc_trim hangs seven binary-weighted switched-capacitor banks on the skewed nodes. Each bit is a capacitor to a node that an nmos_lvt switch grounds when the bit is on. The code banks sit on SP1 and SN2, and the complement banks (through seven 1-fin inverters) sit on SP2 and SN1, so every bit moves both edges of both phases in the same direction. One always-on LSB on SP2 and SN1 balances the banks at code 64.

A higher TRIM code makes the high phase of CK, and so of CKD, longer (and that of CKB shorter). The UI mismatch (high time minus low time) rises with the code.

Each bit's switch node carries its own 0.15 fF wire load, so an off bit leaves its capacitor in series with that load, and a bit adds only C²/(C + 0.15 fF) when it turns on. The capacitors are 42.8, 63.2, 95.6, 148.6, 246.6, 430.7 and 784.9 aF (times cscale), which makes the seven weights binary at ss (cscale 1.1), where the step limit applies, with the last values set from the weights that dcc_range fits at ss. At tt and ff the upper bits come out up to 8 % heavier than binary, so their steps are larger there but never backward. The switches are 1, 1, 1, 1, 2, 4 and 8 fins, so that no bit's R·C exceeds about 2 ps. With wscale = 2 the weights are no longer binary (not run).

The lane holds the code at 64. The duty loop of the logic moves it.

## Divider

clkdiv16 is four div2_tspc stages in a chain, each clocked by the output of the one before, so every stage toggles on the rising edge of the faster clock. The cell is a nine-transistor TSPC flip-flop whose inverting output is fed back to its input, followed by two inverters (5p/7n fins, then 22p/14n fins). The same cell is used for all four stages. Stage 1 sets the timing of serializer rank 3 into ffe_delay, so the cell is sized for it. A rising output passes four switching stages of the cell and a falling one only three, so the first inverter pulls QB down through 7 fins against 5 fins up. The flip-flop itself keeps its 3-fin devices, because with a 5- or 6-fin third stage the operating point of the whole lane no longer converged at ss. With these sizes C2 falls 3 ps before it rises at ss with doubled wires, where the earlier 2-fin and 8-fin buffer let the rise trail the fall by 9 ps at ss with doubled wires. The small lead of the fall is wanted, because the A slots that start on it have more hold room at ff than the B slots (see the ffe_delay user guide, Crossing from the serializer).

The divider has no reset. In the benches the supply ramps from zero under a running clock, and every stage divides from the first edges.

## Results

All figures come from transistors (schematic netlists of the leaf cells) in benches/clkgen.sp and benches/dcc_range.sp, run with `signoff sim signoff/bastap.toml clkgen --corner CORNER` (and `dcc_range`) at each corner. The clkgen bench drives CKP and CKN from 0 to VDD with 10 ps edges (20 to 80 %) through 50 Ω, holds the code at 64 with DC sources and loads the outputs as follows:

| Net | Load in the clkgen bench |
|---|---|
| CK, CKB | 4 fF·wscale spine and 12 fF, the earlier estimate for eleven clock pins, which overstates the first stage of ck_delay that CK now drives |
| C2 | 2 mux2_tspc clock pins at 2 fF and 2 fF·wscale of wire |
| C4 | 4 pins and 2 fF·wscale |
| C8 | 8 pins and 2 fF·wscale |
| WCK | 16 pins, 3 fF for the logic clock input and 2 fF·wscale |

Each divider's next stage is real, inside the level. Duty is averaged over 16 periods after 3 ns.

| Figure (clkgen bench, code 64) | tt | ss | ff |
|---|---|---|---|
| ck_duty_pct (%) | 49.05 | 49.21 | 49.03 |
| ckb_duty_pct (%) | 49.82 | 51.13 | 49.47 |
| ck_skew_ps, CK rising against CKB falling | 1.00 | 0.44 | 1.02 |
| c2_delay_ps | 30.1 | 40.9 | 22.6 |
| c4_delay_ps | 61.5 | 84.2 | 46.1 |
| c8_delay_ps | 97.2 | 134.1 | 72.5 |
| wck_delay_ps | 142.0 | 197.6 | 104.9 |
| wck_freq_mhz | 781.25 | 781.25 | 781.25 |
| clkgen_power_uw | 529 | 451 | 609 |
| ui_mismatch_ps at CK, code 0 / 64 / 127 | −13.30 / −1.46 / 10.60 | −29.61 / −1.32 / 30.70 | −8.91 / −1.48 / 6.08 |
| CPU seconds | 52 | 52 | 63 |

The table above comes from the runs `signoff sim signoff/bastap.toml clkgen --corner CORNER --at wscale=1` (run folders build/runs/f5_ck_CORNER) with the junction areas and the present divider. Against the former table, taken before the junction areas with the 2-fin and 8-fin buffer, the divider delays are 6 to 27 % shorter and the power is 53 to 83 µW higher (c2_delay_ps was 31.9, 43.7 and 24.0 at tt, ss and ff). The dcc_range table below was not run again, so it predates the junction areas, the 16-fin latches and the 7 fF load in ck_delay, all of which sit on CKD.

The trim is measured in dcc_range at CKD, the clock that the latches, the selectors and the duty replica use. The bench holds clkgen with its dividers and real serializer and logic loads, the whole ffe_delay level (ck_delay, seven latches, three tap selectors and the replica) with 2 fF of wire and 1.5 fF of predriver input on each tap, and the duty detector on DY and DYB. The code counts from 0 to 127, four CK periods a code, and each figure is the mean of two consecutive periods, because divider stage 1 makes alternate periods differ by about 0.15 ps. ui_mismatch_ps is CKD high time minus CKD low time.

| Figure (dcc_range bench, at CKD) | tt | ss | ff |
|---|---|---|---|
| ui_mismatch_ps at code 0 | −15.08 | −22.53 | −10.96 |
| ui_mismatch_ps at code 64 (ui_mismatch_nominal_ps) | −2.23 | −1.92 | −2.00 |
| ui_mismatch_ps at code 127 | 10.12 | 17.77 | 6.51 |
| Range about code 64, trim_range_up_ps / trim_range_down_ps | +12.35 / −12.85 | +19.68 / −20.61 | +8.51 / −8.96 |
| Mean step, trim_step_mean_ps | 0.198 | 0.317 | 0.138 |
| Largest step, trim_step_max_ps (code) | 0.370 (63 to 64) | 0.363 (0 to 1) | 0.400 (63 to 64) |
| Smallest step, trim_step_min_ps (code) | 0.170 (93 to 94) | 0.280 (96 to 97) | 0.110 (93 to 94) |
| CPU seconds | 543 | 517 | 576 |

Every step is positive at every corner, so the trim is monotonic, and the step stays at or under 0.363 ps at ss. The range covers ±8 ps of UI mismatch at ff with 0.5 ps to spare on the short side. The runs are in build/duty/dr5_tt, dr5_ss and dr5_ff.

The UI mismatch at CKD against the code, every eighth code, for a model of the trim:

| Code | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| 0 | −15.08 | −22.53 | −10.96 |
| 8 | −13.49 | −19.76 | −9.89 |
| 16 | −11.91 | −17.07 | −8.79 |
| 24 | −10.34 | −14.48 | −7.72 |
| 32 | −8.68 | −11.86 | −6.53 |
| 40 | −7.11 | −9.37 | −5.47 |
| 48 | −5.53 | −6.88 | −4.36 |
| 56 | −3.96 | −4.41 | −3.31 |
| 64 | −2.23 | −1.92 | −2.00 |
| 72 | −0.66 | 0.55 | −0.92 |
| 80 | 0.93 | 2.98 | 0.17 |
| 88 | 2.48 | 5.45 | 1.21 |
| 96 | 4.12 | 7.95 | 2.39 |
| 104 | 5.68 | 10.41 | 3.45 |
| 112 | 7.24 | 12.94 | 4.55 |
| 120 | 8.79 | 15.48 | 5.61 |
| 127 | 10.12 | 17.77 | 6.51 |

A least-squares fit of the 128 codes to an offset plus seven bit weights gives the weights below (ps). The fit leaves at most 0.05 ps at tt and 0.03 ps at ff, and 0.40 ps at ss, where the step falls smoothly from 0.36 ps at code 0 to 0.28 ps at the top.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | offset |
|---|---|---|---|---|---|---|---|---|
| tt | 0.193 | 0.385 | 0.776 | 1.565 | 3.141 | 6.348 | 12.797 | −15.04 |
| ss | 0.319 | 0.635 | 1.272 | 2.536 | 5.056 | 10.104 | 19.981 | −22.13 |
| ff | 0.129 | 0.257 | 0.520 | 1.062 | 2.156 | 4.403 | 8.930 | −10.93 |

benches/trim_weights.sp gives the same weights in under a minute: it runs the dcc_range circuit at code 0, at each bit alone and at code 127, and prints each bit's weight against code 0 (`signoff sim signoff/bastap.toml trim_weights --corner CORNER`, run folders build/duty/tw_tt, tw_ss and tw_ff).

| trim_weights bench | tt | ss | ff |
|---|---|---|---|
| trim_weight_ps_bit0 to bit6 | 0.197 0.391 0.786 1.587 3.170 6.397 12.838 | 0.363 0.710 1.404 2.769 5.454 10.668 20.602 | 0.129 0.259 0.524 1.070 2.171 4.429 8.965 |
| ui_mismatch_ps at code 0 / 64 / 127 | −15.08 / −2.24 / 10.15 | −22.53 / −1.93 / 17.91 | −10.96 / −1.99 / 6.50 |
| CPU seconds | 47 | 50 | 57 |

The single-bit weights at ss are taken near code 0, where the step is largest, so they run up to 14 % above the fitted weights.

## Known limits

- At code 64 the mismatch at CKD is −1.9 to −2.2 ps, not zero. The trim covers it, but it takes 2 ps of the range on the long side, which leaves 8.5 ps at ff.
- The doubled-wire case (wscale = 2) was not run. The bit weights assume one 0.15 fF wire a switch node.
- Start-up was simulated from a powered-down state only. The divider was not started from forced internal states.
- The loads of the serializer and the logic are estimates, not the cells themselves.

## Running the benches

The benches need the netlists of the leaf cells (`make netlist`). A clkgen run takes about one CPU minute a corner and a dcc_range run about nine. Run them with `make netlist` and, for example, `signoff sim signoff/bastap.toml clkgen --corner ss`.
