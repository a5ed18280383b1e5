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

The CK spine (bastap_ck_spine in spice/bastap.sp, 4 fF·wscale a phase) is not part of the level and must be added by the level above. The level adds 5 µm of wire (1 fF·wscale) on CK and on each divider link.

## Clock buffer

ckbuf times each edge of CK from one pad phase. The P chain, driven by CKP, sets CK's falling edge, and the N chain, driven by CKN, sets CK's rising edge. Both chains are built alike, so a threshold offset of the pad inputs shifts both edges of CK the same way.

Each chain has two trimmed stages in series. The first (SP1, SN1) rises slowly through a 1.25 kΩ·rscale resistor behind a 28-fin pmos and falls fast through a 12-fin nmos. The second (SP2, SN2) falls slowly through 1.9 kΩ·rscale over a 16-fin nmos and rises fast through a 16-fin pmos. The slow edges of both stages follow the same pad edge, and the resistor, not the transistor, sets most of each slow edge, so the trim changes less between ss and ff than it would behind a transistor alone. Both slow edges are read late. The second stage's 16-fin pmos holds its output high until the first node is well up, and the inverter that reads a slow fall (CPI, CNI, a 6-fin pmos against a 12-fin nmos) switches low in the fall. A varactor fin then moves the edge by a larger share of the time constant it adds, while the node still settles within its half period. The second stage has the larger resistor, because raising it cost the clock path less memory for each picosecond of range than more varactor fins did, and the first stage's pmos is sized so that SP1 and SN1 still settle with every varactor on at ss. The fast edges of a chain come before its slow ones and arm the latch for the other chain.

A latch of two nodes, YP and YN, joins the chains. YP is pulled down by the P chain (CPI) and pulled up by the N chain through an inverter (CNB), and YN the other way round, so a pull-up and a pull-down never fight. Between the edges the latch nodes hold their level on their own capacitance. The node that follows the chain through the inverter moves one stage later, so BP and BN each interpolate between the early node (15/12 fins) and the inverse of the late node (YNI, YPI, then 9/6 fins). Both CK edges then see the same mix, and the weight of the later input sets CK's duty at code 64. The output inverters (56/40 fins) drive CK and CKB, and 10-fin cross-coupled inverters pull them to cross together.

The former buffer had one skewed stage a pad edge in each phase and a 3 kΩ resistor. Its skewed nodes reached only 79 % of VDD at ss, and an edge moved the next ones by up to 1.08 ps. The failure notes One trimmed chain from CKP was slow and spread over corners, The ckbuf latch's lag set CK's duty, A ratioed latch gave the clock path memory and CK did not settle at ss with doubled wires record the steps to this design. The trim was then widened from ±8 to ±12 ps at ss by the later reads, the 1.9 kΩ·rscale second stages and the larger interpolator, and the failure notes More varactor fins alone did not widen the trim and Higher second-stage resistors gave the clock path memory record the attempts that did not hold the clock path rows.

## Duty trim

dcc_trim hangs nmos varactors on the four trimmed nodes. A varactor's gate is the node and its source and drain are a static code line. While the line is low, the channel forms once the node passes the threshold, and the varactor adds its gate capacitance to the node. While the line is high it adds only its overlap. The code lines are TRIMB (the inverted bits) for SP1 and SP2 and TRIMC (the bits) for SN1 and SN2, so a higher code slows the P chain and speeds up the N chain. CK's high phase, and so that of CKD, grows with the code, and the UI mismatch (high time minus low time) rises with it.

Every bit is made of whole fins, so the weights stay binary at every corner and wire scale, and the code lines carry no switch node that a wire could load. Bits 1 to 6 split their fins equally between the two nodes of a chain. A fin on the first node moves the edge about a third as much as a fin on the second at ss and a fifth as much at ff, so bit 0 is two fins on the first node alone (failure note Varactor bit 0 weighed a quarter of bit 1).

| Bit | SP1, SN1 (fins) | SP2, SN2 (fins) | Line drivers (fins) |
|---|---|---|---|
| 0 | 2 | 0 | 2 |
| 1 | 1 | 1 | 2 |
| 2 | 2 | 2 | 2 |
| 3 | 4 | 4 | 4 |
| 4 | 8 | 8 | 4 |
| 5 | 16 | 16 | 8 |
| 6 | 32 | 32 | 16 |
| Always on (SN2, gate line at VSS) | | 4 | |

Each bit has an inverter for TRIMB and a second one for TRIMC. The varactors' channel charge kicks the lines in every period (by 50 to 75 mV at ss in scratch runs of the clock_path decks, not kept), the same in each period, so every bit gets 2 to 16 fins of driver to hold them. A kick that a displaced edge changes also moves the next edge, and with half these drivers (1 to 8 fins) the largest edge move at ss with doubled wires was 0.193 ps instead of 0.189 ps (scratch runs with the former interpolator, failure note Higher second-stage resistors gave the clock path memory). The four always-on fins on SN2 set the UI mismatch at code 64 midway between ss and ff, whose mismatch differs by about 1.1 ps.

The lane holds the code at 64. The duty loop of the logic moves it.

## Divider

clkdiv16 is four div2_tspc stages in a chain, each clocked by the output of the one before, so every stage toggles on the rising edge of the faster clock. The cell is a nine-transistor TSPC flip-flop whose inverting output is fed back to its input, followed by two inverters (5p/7n fins, then 22p/14n fins). The same cell is used for all four stages. Stage 1 sets the timing of serializer rank 3 into ffe_delay, so the cell is sized for it. A rising output passes four switching stages of the cell and a falling one only three, so the first inverter pulls QB down through 7 fins against 5 fins up. The flip-flop itself keeps its 3-fin devices (2 fins on the input pull-down), because with a 5- or 6-fin third stage the operating point of the whole lane no longer converged at ss. With these sizes C2 falls about 3 ps before it rises at ss with doubled wires (failure note Rank 3 into ffe_delay misses at ss with doubled wires). That small lead of the fall is wanted, because the A slots that start on it have more hold room at ff than the B slots (see the ffe_delay user guide, Crossing from the serializer).

The divider has no reset. In the benches the supply ramps from zero under a running clock, and every stage divides from the first edges.

## Results

Every figure below comes from transistors (schematic netlists of the leaf cells with junction areas, no layout). The runs of the present cells are on revision ba51962. The cells before the trim was widened were run on revision 0e3cca8 (dcc_range, trim_weights, clkgen) and 091c5bb (clock_path, which differs from 0e3cca8 only in the labels of the checked nodes). ck_delay is the four-stage version with a 48/34-fin output stage. sel2's devices and ck_delay's last two stages were later enlarged (ffe_delay user guide), and the clock path rows of the README's results come from the sign-off run of that design.

### clock_path bench

benches/clock_path.py runs the pad clock through clkgen and ffe_delay to CKD, with the loads of dcc_range, in seven runs of 20 CK periods. The pad clock is a PWL source with 16.667 ps ramps (10 ps from 20 to 80 %) through 50 Ω a side. Each run starts from zero with the supply ramping over 100 ps, and every figure is read after 12 periods. settle_drift_ps is the change of CKD's UI mismatch from the two periods after the wait to the two periods four periods later, which shows that 12 periods are enough.

| Run | What differs from the reference |
|---|---|
| reference | code 64 |
| rise_shifted, fall_shifted | the rising or falling edge of period 14 of CKP and CKN 2 ps later |
| high_longer, high_shorter | every falling edge of CKP and CKN 2 ps later or earlier |
| code0, code127 | the trim code |

The moves are the shifted run's CKD edges minus the reference's. The same edge is the first CKD edge of the shifted edge's direction after the CKP edge that moved by more than a quarter of the shift, and the next and second edges follow it. The duty gain is the change of CKD's high-minus-low time over that of CKP, both read at their own nodes. The swing share is the lowest, over the half periods in the window, of a node's peak over VDD in a high half period and of one minus its trough over VDD in a low one, taken over every net of ckbuf, the four trimmed nodes and every net of ck_delay other than SWAP and SWAPB. The code lines of dcc_trim are static and are left out.

`signoff sim signoff/bastap.toml clock_path --corner CORNER [--at wscale=2] --out build/runs/w_cp_CORNER`, revision ba51962. A run at tt, ss or ff also gives the same corner with wscale 2, so ss with wscale 2 was run twice with the same result. The lowest swing is at SN1 (code 0 and 64) or SP1 (code 127) in every run, except at ss with wscale 2, where SN2 is lowest at codes 0 and 64.

| Figure | tt | ss | ff | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|
| ckp_to_ck_ps_rise / _fall | 47.3 / 47.2 | 58.3 / 58.6 | 39.7 / 39.4 | 63.0 / 63.3 | 42.2 / 42.0 |
| ckp_to_ckd_ps_rise / _fall | 69.9 / 69.7 | 89.3 / 89.6 | 56.7 / 56.4 | 96.6 / 97.0 | 60.4 / 60.3 |
| edge_move_same_ps_rise / _fall | 2.01 / 2.01 | 2.07 / 2.06 | 2.00 / 2.00 | 2.11 / 2.10 | 2.00 / 2.00 |
| edge_move_next_ps_rise / _fall | −0.015 / −0.017 | −0.099 / −0.094 | −0.002 / −0.002 | −0.178 / −0.163 | −0.004 / −0.005 |
| edge_move_second_ps_rise / _fall | 0.000 / 0.000 | 0.003 / 0.003 | 0.000 / 0.000 | 0.008 / 0.009 | 0.000 / 0.000 |
| edge_move_later_ps_max | 0.017 | 0.099 | 0.002 | 0.178 | 0.005 |
| edge_move_next_ps_rise_ck / _fall_ck | −0.013 / −0.013 | −0.073 / −0.068 | −0.001 / −0.001 | −0.132 / −0.116 | −0.003 / −0.003 |
| duty_gain_high_longer / _shorter | 1.014 / 1.013 | 1.082 / 1.086 | 1.001 / 1.000 | 1.140 / 1.145 | 1.002 / 1.004 |
| duty_gain_high_longer_ck / _shorter_ck | 1.009 / 1.009 | 1.061 / 1.063 | 1.000 / 1.000 | 1.100 / 1.108 | 1.001 / 1.002 |
| ui_mismatch_ps_ck / _ckd, code 64 | −0.20 / −0.41 | 0.54 / 0.46 | −0.60 / −0.69 | 0.65 / 0.64 | −0.43 / −0.20 |
| swing_share_pct_code0 / 64 / 127 | 98.0 / 99.7 / 98.1 | 97.5 / 98.9 / 97.5 | 97.8 / 99.7 / 97.8 | 97.0 / 98.1 / 97.1 | 97.5 / 99.5 / 97.6 |
| settle_drift_ps | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| edge_move_noise_ps_rise / _fall | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 | 0.000 / 0.000 |
| cpu_s | 124 | 139 | 151 | 147 | 164 |

Against the cells of revision 0e3cca8 (run on 091c5bb), CKP to CK grew by 4.0 to 4.5 ps at every corner and wire scale. The largest edge move at ss with wscale 2 grew from 0.157 to 0.178 ps, the duty gain there from 1.13 to 1.15, and the lowest swing at ss rose from 96.8 to 97.5 % (96.2 to 97.0 % with wscale 2).

| Figure (cells of revision 0e3cca8) | tt | ss | ff | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|
| ckp_to_ck_ps_rise / _fall | 42.9 / 43.1 | 53.8 / 54.5 | 35.3 / 35.3 | 58.5 / 59.3 | 37.8 / 37.9 |
| edge_move_later_ps_max | 0.012 | 0.087 | 0.002 | 0.157 | 0.004 |
| duty_gain_high_longer / _shorter | 1.008 / 1.009 | 1.071 / 1.074 | 1.003 / 1.000 | 1.125 / 1.128 | 1.003 / 1.003 |
| ui_mismatch_ps_ck / _ckd, code 64 | 0.39 / 0.19 | 1.36 / 1.26 | −0.05 / −0.10 | 1.58 / 1.56 | 0.19 / 0.44 |
| swing_share_pct_code0 / 64 / 127 | 97.8 / 99.7 / 97.8 | 96.8 / 98.8 / 96.8 | 97.7 / 99.7 / 97.7 | 96.2 / 98.3 / 96.2 | 97.4 / 99.5 / 97.5 |

The former cells, with the former ck_delay (7 fF on its first stage), gave the figures below, at tt and ss on revision 3ec3bcd and at ff on revision ced1fec, which holds the same cells and bench (`signoff sim signoff/bastap.toml clock_path --corner CORNER --out build/runs/cp_base_CORNER`). The lowest swing was at SN1 or SP1 at every corner. The ss figures agree with those of the design review (Design review, Review of the trained slice, T4).

| Figure (former cells) | tt | ss | ff |
|---|---|---|---|
| ckp_to_ck_ps_rise / _fall | 37.3 / 37.5 | 46.5 / 47.4 | 30.1 / 30.0 |
| ckp_to_ckd_ps_rise / _fall | 59.1 / 58.9 | 76.2 / 76.9 | 45.7 / 45.5 |
| edge_move_same_ps_rise / _fall | 2.14 / 2.11 | 2.61 / 2.52 | 2.05 / 2.04 |
| edge_move_next_ps_rise / _fall | −0.153 / −0.183 | −0.964 / −1.075 | −0.049 / −0.062 |
| edge_move_second_ps_rise / _fall | 0.007 / 0.007 | 0.181 / 0.202 | 0.001 / 0.001 |
| duty_gain_high_longer / _shorter | 1.151 / 1.149 | 1.884 / 1.871 | 1.051 / 1.049 |
| ui_mismatch_ps_ck / _ckd, code 64 | 0.27 / −0.53 | 1.76 / 1.35 | −0.18 / −0.70 |
| swing_share_pct_code0 / 64 / 127 | 85.9 / 90.2 / 86.2 | 79.5 / 85.0 / 79.8 | 90.6 / 93.7 / 90.8 |
| cpu_s | 107 | 107 | 104 |

### clkgen bench

benches/clkgen.sp holds the level with the buffer and the trim on one supply and the four dividers on another, so that the power budget can read the two apart. It drives CKP and CKN from 0 to VDD with 10 ps edges (20 to 80 %) through 50 Ω, holds the code at 64 with DC sources and loads the outputs as follows:

| Net | Load in the clkgen bench |
|---|---|
| CK, CKB | bastap_ck_spine·wscale and 12 fF, an estimate for the clock pins, which overstates the first stage of ck_delay that CK now drives |
| C2 | 2 mux2_tspc clock pins at 2 fF and serializer_c2_run·wscale |
| C4 | 4 pins and serializer_c4_run·wscale |
| C8 | 8 pins and serializer_c8_run·wscale |
| WCK | 16 pins, 3 fF for the logic clock input, and (serializer_wck_run + bastap_wck_route)·wscale |

Each divider's next stage is real, inside the level. Duty is averaged over 16 periods after 3 ns. The UI mismatch at codes 0, 64 and 127 comes from a second run of 1.2 ns at each code, measured at CK over six periods.

`signoff sim signoff/bastap.toml clkgen --corner tt --out build/runs/w_clkgen_tt`, revision ba51962, against the cells of revision 0e3cca8 (`build/runs/fin_clkgen_tt`) and the former cells on revision 7767260 (`build/runs/pg_clkgen_tt`, whose loads were the bench's own copies of the same values):

| Figure (clkgen bench, tt, code 64) | Present cells | Cells of 0e3cca8 | Former cells |
|---|---|---|---|
| ck_duty_pct (%) | 50.20 | 50.55 | 50.99 |
| ckb_duty_pct (%) | 51.49 | 50.73 | 51.20 |
| ck_skew_ps, CK rising against CKB falling | −0.41 | −0.24 | −0.35 |
| c2_delay_ps | 28.7 | 28.8 | 30.1 |
| c4_delay_ps | 59.5 | 59.5 | 61.5 |
| c8_delay_ps | 95.1 | 95.1 | 97.3 |
| wck_delay_ps | 141.7 | 141.8 | 142.1 |
| wck_freq_mhz | 781.25 | 781.25 | 781.25 |
| ckbuf_power_uw (buffer and trim) | 711.4 | 668.5 | 443.8 |
| divider_power_uw | 117.3 | 117.3 | 120.2 |
| clkgen_power_uw | 828.6 | 785.8 | 564.1 |
| ui_mismatch_ps at CK, code 0 / 64 / 127 | −12.14 / 0.36 / 12.68 | −7.87 / 0.91 / 9.90 | −6.43 / 1.64 / 9.54 |

The buffer and trim draw 1.60 times the former power, mostly in the two series stages of each chain and the larger output drivers. Widening the trim added 42.9 µW (6.4 %), mostly in the larger interpolator and the later reads of the slow edges. The power budget in the datasheet still reads the former 443.8 µW. C2's delay from CK stays within 1.4 ps of the former cells, so the timing of rank 3 into ffe_delay stays as it was, while CKP to CK grew by 10 ps at tt against the former cells (clock_path bench).

### dcc_range bench

The trim is measured in dcc_range at CKD, the clock that the latches, the selectors and the duty replica use. The bench holds clkgen with its dividers and the serializer and logic loads with the levels' route estimates, the whole ffe_delay level (ck_delay, seven latches, three tap selectors and the replica) with bastap_tap_line·wscale of wire and 1.5 fF of predriver input on each tap, and the duty detector on DY and DYB. The code counts from 0 to 127, eight CK periods a code. Each figure is the mean of the two periods that start after five periods of the code, because divider stage 1 makes alternate periods differ (failure note Trim LSB measured at half its weight) and because the clock must have settled (failure note dcc_range read the clock two periods after a code change). settle_drift_ps_max is the largest change over the codes from the two periods before. ui_mismatch_ps is CKD high time minus CKD low time.

`signoff sim signoff/bastap.toml dcc_range --corner CORNER [--at wscale=2] --out build/runs/w_dr_CORNER`, revision ba51962:

| Figure (dcc_range, at CKD) | tt | ss | ff | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|
| ui_mismatch_ps at code 0 / 64 / 127 | −12.94 / −0.45 / 11.93 | −11.74 / 0.45 / 12.46 | −14.99 / −0.71 / 13.23 | −12.02 / 0.64 / 13.07 | −14.51 / −0.23 / 13.82 |
| trim_range_up_ps / trim_range_down_ps | +12.38 / −12.49 | +12.01 / −12.19 | +13.94 / −14.28 | +12.44 / −12.66 | +14.05 / −14.28 |
| trim_step_mean_ps | 0.196 | 0.191 | 0.222 | 0.198 | 0.223 |
| trim_step_max_ps (codes) | 0.24 (25 to 26, 45 to 46, 49 to 50 and 13 more) | 0.21 (54 to 55) | 0.32 (65 to 66) | 0.22 (16 to 17, 20 to 21, 116 to 117) | 0.32 (39 to 40, 89 to 90, 93 to 94) |
| trim_step_min_ps (codes) | 0.16 (18 to 19, 20 to 21 and 25 more) | 0.14 (15 to 16, 47 to 48) | 0.13 (86 to 87, 88 to 89) | 0.15 (15 to 16, 79 to 80) | 0.14 (38 to 39, 90 to 91, 92 to 93) |
| Step from code 63 to 64 | 0.20 | 0.16 | 0.25 | 0.18 | 0.25 |
| settle_drift_ps_max | 0.010 | 0.005 | 0.010 | 0.005 | 0.010 |

Every step is positive at every corner and wire scale, so the trim is monotonic. The range covers ±12 ps about code 64 at tt and ss and ±14 ps at ff, and the largest step is 0.21 ps at ss and 0.24 ps at tt. At ff bit 0 weighs only 0.34 of bit 1 (trim_weights bench), because a first-node fin moves the edge less there, so the carries into bit 1 step by 0.32 ps and the steps of bit 0 alone by 0.13 to 0.16 ps. The UI mismatch at code 64 lies between −0.71 ps (ff) and +0.64 ps (ss with wscale 2).

The cells of revision 0e3cca8, with two 1.25 kΩ·rscale stages, 8/8-fin CPI and CNI, one always-on fin and half the line drivers, covered +8.93 / −8.82 ps at tt, +8.09 / −8.04 ps at ss and +10.34 / −10.18 ps at ff, with the largest step 0.20 ps and the code-64 mismatch 0.19, 1.26 and −0.13 ps (`build/runs/fin_dr_CORNER`).

The UI mismatch at CKD against the code, every sixteenth code (ps):

| Code | tt | ss | ff | ss, wscale 2 | ff, wscale 2 |
|---|---|---|---|---|---|
| 0 | −12.94 | −11.74 | −14.99 | −12.02 | −14.51 |
| 16 | −9.86 | −8.70 | −11.38 | −8.87 | −10.96 |
| 32 | −6.75 | −5.65 | −7.84 | −5.69 | −7.36 |
| 48 | −3.61 | −2.61 | −4.32 | −2.53 | −3.79 |
| 64 | −0.45 | 0.45 | −0.71 | 0.64 | −0.23 |
| 80 | 2.73 | 3.50 | 2.90 | 3.77 | 3.34 |
| 96 | 5.88 | 6.54 | 6.44 | 6.93 | 6.90 |
| 112 | 9.02 | 9.59 | 9.94 | 10.08 | 10.50 |
| 127 | 11.93 | 12.46 | 13.23 | 13.07 | 13.82 |

### trim_weights bench

benches/trim_weights.sp gives the single-bit weights in about a minute. It runs the dcc_range circuit at code 0, at each bit alone and at code 127, eight periods a code as in dcc_range, and prints each bit's weight against code 0. `signoff sim signoff/bastap.toml trim_weights --corner CORNER --out build/runs/w_tw_CORNER`, revision ba51962:

| trim_weights bench (ps) | tt | ss | ff |
|---|---|---|---|
| trim_weight_ps_bit0 | 0.163 | 0.193 | 0.161 |
| trim_weight_ps_bit1 | 0.393 | 0.384 | 0.468 |
| trim_weight_ps_bit2 | 0.779 | 0.764 | 0.933 |
| trim_weight_ps_bit3 | 1.553 | 1.535 | 1.855 |
| trim_weight_ps_bit4 | 3.080 | 3.046 | 3.612 |
| trim_weight_ps_bit5 | 6.197 | 6.094 | 7.144 |
| trim_weight_ps_bit6 | 12.492 | 12.194 | 14.280 |
| ui_mismatch_ps at code 0 / 64 / 127 | −12.94 / −0.45 / 11.93 | −11.74 / 0.45 / 12.47 | −14.99 / −0.71 / 13.23 |

Bits 1 to 6 are binary within 5 % at every corner. Bit 0 is 0.41 of bit 1 at tt, 0.50 at ss and 0.34 at ff.

## Known limits

- At code 64 the UI mismatch at CKD is −0.45, 0.45 and −0.71 ps at tt, ss and ff, and 0.64 ps at ss with wscale 2 (dcc_range), not zero. The duty loop trims it, and the transistor lane runs at the trim code that the logic finds on the model.
- CKP to CK takes 9 to 12 ps longer than with the former buffer (clock_path bench). Every clock of the slice moves with CK, so the crossings inside it keep their timing, but a bench that places sources against the pad clock sees the shift.
- At ff the largest trim step is 0.32 ps, at the carries into bit 1, over the aim of 0.3 ps. The step limit of 0.4 ps at ss holds with 0.21 ps.
- The latch nodes YP and YN hold their level on their own capacitance for about 30 ps between the edges. A stopped pad clock leaves them floating.
- Start-up was simulated from a powered-down state only. The divider was not started from forced internal states.
- The loads of the serializer and the logic are estimates, not the cells themselves, and the clkgen bench's 12 fF on CK and CKB overstates ck_delay's first stage.
- With the widened trim, a first run of the duty bench stopped before the PRBS run of some ±4 ps cases, on the spread of the CKD phase between codes (failure note The duty bench stopped on the CKD phase spread of a wide trim). The bench was mended, and the CI run of revision df6e65b gives the duty rows, the 55/45 cases and the clock path rows of the final design (README, Results).

## Running the benches

The benches need the netlists of the leaf cells (`make netlist`). A clock_path run takes about two CPU minutes a corner in three ngspice runs at a time, a clkgen run about one CPU minute, a trim_weights run under one minute and a dcc_range run about eight. Run them with `make netlist` and, for example, `signoff sim signoff/bastap.toml clock_path --corner ss --at wscale=2`.
