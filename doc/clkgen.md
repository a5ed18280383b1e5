# Clock generator

The clock generator buffers the 12.5 GHz pad clock into CK and CKB, trims their duty cycle, and divides CK by 2, 4, 8 and 16 for the serializer and the logic. It is built from three leaf cells (ckbuf, dcc_trim and div2_tspc), and the level is spice/clkgen.sp.

```
.subckt clkgen CKP CKN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CK CKB C2 C4 C8 WCK VDD VSS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | in | 12.5 GHz differential pad clock, 0 to VDD per side |
| TRIM5 to TRIM0 | in | Duty trim code, static, 32 at nominal |
| CK, CKB | out | 12.5 GHz clock for ffe_delay, the duty replica and divider stage 1. CK follows CKP. |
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

dcc_trim hangs four binary-weighted switched-capacitor banks on the skewed nodes. Each bit is a capacitor to a node that an nmos_lvt switch grounds when the bit is on. The code banks sit on SP1 and SN2, and the complement banks (through six small inverters) sit on SP2 and SN1, so every bit moves both edges of both phases in the same direction. One always-on unit on SP2 and SN1 balances the banks at code 32.

A higher TRIM code makes the high phase of CK longer (and that of CKB shorter). The UI mismatch (CK high time minus CK low time) rises with the code.

The bit capacitors are 45, 68, 103, 162, 264 and 448 aF (times cscale). Each bit's switch node carries its own 0.15 fF wire load, so a bit adds only C²/(C + 0.15 fF) when it turns on, and the values are chosen so that this difference is binary (10.5 aF·2^i). With wscale = 2 the steps are no longer exactly binary.

The lane holds the code at 32. The duty loop of the logic moves it.

## Divider

clkdiv16 is four div2_tspc stages in a chain, each clocked by the output of the one before, so every stage toggles on the rising edge of the faster clock. The cell is a nine-transistor TSPC flip-flop whose inverting output is fed back to its input, followed by a 2-fin and an 8-fin inverter. The output inverter is sized for WCK, which drives 16 mux clock pins and the logic, and the same cell is used for all four stages.

The divider has no reset. In the benches the supply ramps from zero under a running clock, and every stage divides from the first edges.

## Results

All figures come from transistors (schematic netlists of the three leaf cells) in benches/clkgen.sp and benches/dcc_range.sp, run with `signoff sim signoff/bastap.toml clkgen --corner CORNER` (and `dcc_range`) at each corner. The bench drives CKP and CKN from 0 to VDD with 10 ps edges (20 to 80 %) through 50 Ω, holds the code at 32 with DC sources and loads the outputs as follows:

| Net | Load in the bench |
|---|---|
| CK, CKB | 4 fF·wscale spine and 12 fF for seven latch_hr, three sel2 and the replica sel2 |
| C2 | 2 mux2_tspc clock pins at 2 fF and 2 fF·wscale of wire |
| C4 | 4 pins and 2 fF·wscale |
| C8 | 8 pins and 2 fF·wscale |
| WCK | 16 pins, 3 fF for the logic clock input and 2 fF·wscale |

Each divider's next stage is real, inside the level. Duty is averaged over 16 periods after 3 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| ck_duty_pct (%) | 49.35 | 48.92 | 49.39 |
| ckb_duty_pct (%) | 49.92 | 50.13 | 49.73 |
| ck_skew_ps, CK rising against CKB falling | 0.85 | 1.02 | 0.77 |
| c2_delay_ps | 31.9 | 43.7 | 24.0 |
| c4_delay_ps | 69.6 | 96.3 | 52.0 |
| c8_delay_ps | 118.1 | 165.3 | 87.1 |
| wck_delay_ps | 189.7 | 269.4 | 137.5 |
| wck_freq_mhz | 781.25 | 781.25 | 781.25 |
| clkgen_power_uw | 449 | 390 | 517 |

The trim was measured in dcc_range, which runs the same circuit at seven codes. ui_mismatch_ps is CK high time minus CK low time.

| Figure | tt | ss | ff |
|---|---|---|---|
| ui_mismatch_ps at code 0 | −7.67 | −13.87 | −5.40 |
| ui_mismatch_ps at code 32 | −0.96 | −1.68 | −0.79 |
| ui_mismatch_ps at code 63 | 5.82 | 10.52 | 3.79 |
| Range about code 32 (ps) | +6.78 / −6.72 | +12.20 / −12.19 | +4.58 / −4.61 |
| Mean step, (code 63 − code 0)/63 (ps) | 0.214 | 0.387 | 0.146 |
| Largest measured step (ps) | 0.214 | 0.415 | 0.140 |

The step was measured at codes 0 to 1, 31 to 32, 32 to 33 and 62 to 63 only, not at every code. At ss the MSB transition goes backwards by 0.33 ps (code 31 gives −1.35 ps, code 32 gives −1.68 ps).

## Known limits

- The range at ff is ±4.6 ps, short of ±6 ps. The step at ss grows with the range, and the spread of the step between ss and ff (about 2.7) is larger than the 2.1 that would allow both. The capacitors were sized for the ss step, so a part whose clock path needs more than 4.6 ps of correction at ff will end at a rail code.
- The mean step at ss is 0.387 ps, but the LSB step at code 0 is 0.415 ps, just over 0.4 ps.
- At code 32 the mismatch is −0.8 to −1.7 ps, not zero. The trim covers it.
- Start-up was simulated from a powered-down state only. The divider was not started from forced internal states.
- The doubled-wire case (wscale = 2) was not run.
- The loads of ffe_delay, the serializer and the logic are estimates, not the cells themselves.

## Running the benches

The benches need the netlists of the three cells (`make build/xschem/ckbuf.spice build/xschem/dcc_trim.spice build/xschem/div2_tspc.spice`). Each run at one corner takes about one CPU minute. Run them with `make netlist` and, for example, `signoff sim signoff/bastap.toml clkgen --corner ss`.
