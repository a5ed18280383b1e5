# bastap

bastap is a 25 Gb/s NRZ transmitter slice for accelerator board links, designed on the ASAP7 predictive PDK with low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C. It takes a 32-bit word at 781.25 MHz, serializes it with half-rate clocking from a 12.5 GHz differential clock, and drives the pad through a three-tap CML FFE (pre, main, post). The taps are 1 UI apart because three half-rate 2:1 selectors read even and odd streams that half-rate latches have delayed by one UI each, so no latch or clock runs at 25 GHz. A duty-cycle loop trims the half-rate clock so that the odd and even UIs stay equal, and the logic brings the slice up and holds its codes. This is a pre-layout design: leaf cells are xschem schematics, everything above them is hand-written SPICE, the logic is SystemVerilog placed and routed by the kit's stock OpenROAD flow, and the real-number model that chooses the tap codes is SystemVerilog run in Verilator.

```
 CKP/CKN 12.5 GHz ─► ckbuf + dcc_trim ─┬─ CK/CKB ─► ck_delay ─ CKD/CKBD ───────┐
        TRIM[6:0] ─────────┘           ├─► clkdiv16 ─ C2 C4 C8 WCK            ▼
                                       │               │            ffe_delay: 7 latch_hr, 3 sel2,
  logic (bastap_logic) ◄── WCK ◄───────┘               ▼            replica sel2 ─ DY/DYB ─► duty_detector
      D[31:0] ───────────────────────► serializer 32:2 ─ E/O ─►     PRE MAIN POST at 25 Gb/s   (duty_rc,
      TRIM SWAP TAPS ◄── registers, bring-up, duty loop ◄────────────────── DCC_UP ◄────────── strongarm)
                                                                     ▼
                  ffe_driver: predrv, cml_pair, tail_unit DACs, bias, term_pad ─► TXP/TXN
                                                                     ▼
                  channel (stripline model, 14 dB at 12.5 GHz) ─► far end 50 Ω to VDD, 150 fF
```

## Results

Every figure below comes from the run of `bash .ci/run` on a clean clone of revision 21f38b1, which runs `signoff run signoff/bastap.toml` whole (`SIGNOFF PASS`, exit 0). Every device carries source and drain junction areas (doc/junctions.md). The Source column says whether a figure comes from transistors (the schematic netlists of the leaf cells, no layout), from the real-number model, from the routed logic or from the RTL. Each lane run compares 128 bits of PRBS7. A run that short proves no low error rate, and ngspice's devices are silent in transient, so the eyes carry no noise. doc/datasheet.md gives the same figures with the slice's ports, registers, bring-up, power budget and plots.

| Row (the specification's limit) | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|
| PRBS7 errors through the channel (0) | 0 of 128 | 0 of 128 | 0 of 128 | lane | transistors |
| Far-end eye height, chosen taps, at the logic's trim code (at least 35 mV at ss) | 89.1 mV | 87.8 mV | 86.9 mV | lane | transistors |
| Far-end eye width, chosen taps (at least 0.35 UI at ss) | 0.887 UI | 0.869 UI | 0.889 UI | lane | transistors |
| Energy from clock input to pad (at most 1.8 pJ/bit at tt) | 0.300 pJ/bit | 0.270 pJ/bit | 0.332 pJ/bit | lane | transistors |
| Output return loss to 6.25 GHz (at least 10 dB) | 13.3 dB | 12.3 dB | 14.1 dB | driver | transistors |
| Post-cursor de-emphasis range (at least 8 dB at ss) | 22.9 dB | 22.2 dB | 23.1 dB | driver | transistors |
| Odd/even UI mismatch after duty trim, worst of 16 seeds (at most 3 ps) | 1.34 ps | 2.85 ps | 0.85 ps | duty | transistors with threshold mismatch |
| Odd/even UI mismatch untrimmed, worst of 16 seeds (reported) | 3.75 ps | 7.85 ps | 2.70 ps | duty | transistors with threshold mismatch |
| Model eye height against the transistors, worst of three settings (at most 20 %) | 3.4 % | 2.7 % | 2.7 % | lane | model and transistors |
| Model eye height against the transistors with every wire doubled (project row, at most 20 % at ss) | | 2.1 % | | lane | model and transistors |
| Model far-end eye height, chosen taps (at least 35 mV) | 90.4 mV | 89.9 mV | 88.0 mV | model | model |
| Bathtub width at 1e-12 (stretch, estimate with 0.3 ps rms jitter and 0.55 to 0.57 mV rms noise) | 0.772 UI | 0.774 UI | 0.769 UI | model | model |
| Channel loss at 12.5 GHz between 50 Ω ports (13.5 to 14.5 dB) | 14.0 dB | 14.0 dB | 14.0 dB | channel | model of the board |
| DCC_UP sign errors at ±10 ps, SWAP clear and set (project row, 0) | 0 | 0 | 0 | detector | transistors |
| Logic bench failures, unreachable case included (0) | 0 of 71 cases | | | logic | RTL in Icarus around the real-number duty path |
| Unknown outputs after reset in Icarus (0) | 0 | | | logic | RTL |
| Violations after detailed routing (0) | 0 | | | flow | routed logic |
| Worst setup slack, slow library, 5 % derate (at least 0) | 33.9 ps | | | flow | routed logic, extracted wires |
| Worst hold slack, fast library, 5 % derate (at least 0) | 11.4 ps | | | flow | routed logic, extracted wires |
| Rank 0 setup / hold at the slice's pins, with the flow's launch delays (reported) | 352 / 286 ps | 57 / 582 ps | 504 / 136 ps | lane | transistors |
| Duty trim code that the logic found on the model, on the lane's TRIM pins (reported) | 67 | 66 | 67 | model, lane | model |

Every row of the specification is met at every corner, and so is the project's own row on the model with doubled wires. The duty row is met with 0.15 ps to spare at ss. The transistor lane runs at the trim code that the logic found on the model at the same corner (the mean of its two locks, SWAP clear), so the model and the lane compare trimmed slices. The swapped double lock cancels the replica's rise and fall skew and the StrongARM's offset, and what remains is mostly the difference between each selector's own A-path and B-path clock delays, which the replica does not share (doc/duty.md).

The logic is placed and routed by the kit's stock OpenROAD flow for asap7 (doc/flow.md). The flow's slack rows sit in the first column, because the flow takes the kit's own library corners (slow at 0.63 V and 100 °C, fast at 0.77 V and 25 °C), and neither of them is one of the slice's corners. The lane launches the word at the flow's clock-to-output: 565 ps after WCK at ss (the latest bit at the slow library), 270 ps at tt (the midpoint at the typical library) and 120 ps at ff (the earliest bit at the fast library), each less the word source's own 16 ps. The ss launch leaves rank 0 with 57 ps of setup.

The real-number model chose pre 1, main 22, post 9 (units of 0.25 mA) at tt and ff and pre 2, main 21, post 9 at ss, through a search on the logic's PRBS7 with the codes written through the TAPS register while the logic waits in its TAPS step. Its tap responses come from runs of 8 UI behind real latches and selectors, with the edge that ends a lone bit moved by the shift that the predriver shows (doc/model.md). The lane runs those codes and two other settings, and compares the model's eye with the transistors' at each:

| Setting (pre, main, post) | tt transistors / model | ss transistors / model | ff transistors / model |
|---|---|---|---|
| chosen (1, 22, 9 at tt and ff, 2, 21, 9 at ss) | 89.1 / 90.4 mV | 87.8 / 89.9 mV | 86.9 / 88.0 mV |
| 0, 22, 10 | 86.6 / 89.6 mV | 85.2 / 87.5 mV | 84.8 / 87.1 mV |
| 2, 20, 8 | 85.0 / 85.6 mV | 82.9 / 82.8 mV | 82.6 / 83.3 mV |

![Far-end eye at tt](doc/img/eye_tt.png)

The eyes at every corner, the bathtub estimate and a training trace of the duty loop and the tap search are drawn by scripts/plot_datasheet.py (`make plots`) from the CI run above and shown in doc/datasheet.md. The channel plot is made by scripts/plot_channel.py from the channel model.

### Power

The block benches at tt add up to 0.312 pJ/bit for what the lane's energy counts, 3.8 % above the lane's 0.300 pJ/bit, and the far-end termination carries about a third of the total (doc/datasheet.md, Power budget, `make power`). The logic adds 720 µW (0.029 pJ/bit) from the flow's vectorless power report at the typical library. The power budget's block runs were made before this run's changes, which touch no block of the slice.

### Release check

`signoff run signoff/bastap.toml --release` was run once, on a clean clone of revision 7721df2 with the lock beside it, after `make all lint`. It ended `SIGNOFF PASS`: the lock 2 of 2, spec 18 of 18 (every row at every corner) and faults 4 of 4, in 1050 s for the rows and 490 s for the faults on 8 cores. The items that signoff/pending still lists are the project's own rows and aims beyond the specification (the duty trim's range and step, the doubled-wire crossing, the return loss aim, the duty bench's cost and its stop at one crossed corner), which the release bars do not judge. Each of them stands there with its best figure. The release check was not repeated on the revision of the results above.

### Doubled wires and crossed corners

With every wire load doubled at ss, the model chooses pre 1, main 21, post 10 and the logic trims to code 65, and the lane of the same CI run makes no error in 128 bits, with an eye of 82.7 mV and 0.919 UI, so every doubled-wire row is met and the eye keeps the 55 mV aim. The model gives 84.4 mV there, 2.1 % above the transistors, within the project's 20 % row. Before the model took its tap responses from runs of 8 UI and the lone-bit shift, it read 23.7 % high (doc/model.md, Agreement with doubled wires). The driver keeps 12.9, 11.9 and 13.6 dB of return loss at tt, ss and ff with doubled wires. The crossing into ffe_delay keeps at least 15 ps of setup and hold at tt, ss and ff with wires at 1 and 2, except the L1E setup at ss with doubled wires, which is 14.7 ps (doc/review_runs.rst, listed in signoff/pending). doc/wires_doubled.md (written by `make wires`) sets every block bench's figures at wscale 1 and 2 side by side, with the change in margin. The duty trim's range at ff also misses there (listed in signoff/pending). Those block runs predate the flow's launch delays, so their serializer and word source figures were taken at the former assumed ones.

doc/corners.md (written by `make corners`) runs each block's shortest bench at ss and -40 °C, ff at 0.665 V and 125 °C, and with resistors and capacitors 10 % low at ss and 10 % high at ff, and the driver with IREF at ±10 %. Every block works at every crossed corner, with two listed exceptions: the duty trim covers only ±5.8 ps at ff, 0.665 V and 125 °C, and the duty bench stopped at ss with R and C 10 % low, because the StrongARM decided inconsistently within 0.11 mV of its threshold on one seed.

### Simulation cost

| Bench | tt | ss | ff | ss, wires doubled |
|---|---|---|---|---|
| lane, cpu_s_per_bit (CPU s a simulated UI, limit 1.5, aim 1) | 1.20 | 1.26 | 1.29 | 1.25 |
| lane, ngspice CPU s of the three settings of 10.4 ns | 935 | 981 | 1006 | 325 (chosen codes only) |
| model, CPU s of the block decks in the lane bench / in the model bench | 199 / 183 | 189 / 175 | 221 / 200 | 153 / |
| duty, CPU s a seed, mean / worst (aim 60) | 61.2 / 68.4 | 52.6 / 59.5 | 63.3 / 85.1 | |
| flow, CPU s of the flow and its timing (one run, no corners) | 574 | | | |

These costs are from the CI run above, `bash .ci/run` on a clean clone of revision 21f38b1. It exited 0 with 470 project tests passed and `SIGNOFF PASS` (lock 2 of 2, spec 19 of 19 in 1216 s, faults 4 of 4 in 340 s), in 1618 s on 8 cores and 162.4 CPU minutes (160.4 user, 2.0 system, from the shell's `times`). The 30 minutes are met, and the 150 CPU minutes are not, which stands in signoff/pending (ci_cpu_budget). Of the CPU time, the ten lane runs take about 54 minutes, the 48 duty seeds 47, the ten block simulations of the model (seven in the benches, three under the model fault) 30, the two flow runs 19, the six driver decks 8 and the project tests 4.

Four changes brought the run from the 2050 s and 168.4 CPU minutes of the CI run of 47f28b5 to these figures, although every bench now simulates its own blocks (three more block simulations than before, when the lane and the model bench shared them). The model's block decks run a tap's 8-UI run and its lone bit in one transient, end the line behind its near half while nothing can return from the far half, walk the tail codes in Gray order and settle the duty runs sooner (doc/model.md), so a block simulation costs 150 to 220 CPU s in the run against 276 to 359 before. The duty bench aims its flip search from every decision and starts Newton from the previous run's operating point (doc/duty.md), 8.2 to 10.4 decision runs a seed against 10.3 to 10.4. Every simulation of the project's benches holds a core slot, so at most one simulation a core runs at a time. The flow routes on as many free slots as there are, up to four, so the layout fault, which runs beside the other faults, took 5.6 minutes against about 10. The project tests run beside the sign-off.

A second `bash .ci/run`, on a clean clone of revision 69a39b5 (the model's duty runs clocked by the lane's clock source, with the same deck text), gave the same figures in every row, 470 tests passed and `SIGNOFF PASS` (spec 19 of 19 in 1279 s, faults 4 of 4 in 360 s), in 1712 s and 166.0 CPU minutes (163.9 user, 2.1 system). The same CPU seconds buy less work on some days than on others: the pulse deck of the main tap at tt took 8.7 to 13.0 CPU s on this machine within one hour with at most one other run beside it, and the lane's unchanged deck took 935 to 1006 CPU s here against 763 to 814 in the CI run of a038de4. A 1.5 ps step limit in the model's pulse and duty decks (build/runs/s15_model_*, revision 21f38b1 with the change) saved less than that spread and moved the lock at ff by one code, so it was not kept. The lane, whose deck was tuned in doc/lane.md, is a third of the run, and its three settings at a corner each start the slice from its operating point. Running them in one transient, with a tap write between settings, would save about a quarter of the lane, but a tap write now collapses the driver for up to 20 ns (driver_tap_write_dip), so that waits for hitless tap writes.

## What you need

The flow runs on a Linux machine with these tools on PATH:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending. |
| ngspice 45 with OSDI and XSPICE (d_cosim, ivlng) | Every circuit simulation |
| xschem | Netlisting the leaf cells |
| Icarus Verilog (iverilog) | The logic inside the lane through d_cosim, the logic bench and the reset test |
| Verilator 5 with `--timing`, and a C++20 compiler | Lint of the logic, and the real-number model, which make builds once into build/model |
| Yosys with read_slang | A synthesis check of the logic (every module maps to gates with no latch), and the flow's synthesis |
| OpenROAD and the stock OpenROAD flow scripts, with `$FLOW_HOME` naming their flow/ folder | Placing, routing and timing the logic on the asap7 platform (doc/flow.md) |
| Python 3.11 | Benches, measurements and plots (packages pinned in requirements.txt, installed into .venv by make) |

The ASAP7 kit must be under `$PDK_ROOT/asap7` (models/ngspice, models/osdi/bsimcmg.osdi and the standard-cell SPICE netlists). The flow's `make lvs` fails as installed, so the flow bench stops after the final report and runs no LVS, and the routing check is the detailed router's own DRC and antenna check.

## Running

Two commands do all the set-up on a fresh machine. To run the model and the transistor lane at the typical corner and print their figures, with the eye diagrams left in the run folder:

```
make lane
```

To pass the tests (the project's own tests beside `signoff run signoff/bastap.toml`, whole, with the tests' log printed when the sign-off ends and the sign-off's last line repeated after it):

```
make test
```

`bash .ci/run` also installs the system packages, checks that every tool is there, runs `make test`, prints signoff/pending and the CPU time of the run. Every simulation of the project's own benches and the flow holds a core slot of the machine while it runs (benches/cores.py, one slot a core, or `BASTAP_CORES` of them), so a whole run keeps about one simulation a core at a time however many benches the sign-off starts together.

Longer studies run outside CI, as make targets whose results are committed in doc/:

| Target | What it runs | Page | Cost |
|---|---|---|---|
| `make corners` | each block's shortest bench at the crossed corners of corners/bastap_crossed.toml (ss at -40 °C, ff at 0.665 V and 125 °C, ss with R and C at -10 %, ff with R and C at +10 %), and the driver bench with IREF at ±10 % | doc/corners.md | 97 CPU minutes on revision 14b2f7b, beside other simulations |
| `make wires` | every block bench at tt, ss and ff with wires at 1 and 2 (the 16-seed duty bench as well with WIRES_DUTY=1), beside the lane's figures from a signoff run | doc/wires_doubled.md | 124 CPU minutes on revision 14b2f7b, beside a CI run, and about 55 more with the duty bench |
| `make review` | the crossing and mux_settle studies of the design review at tt, ss and ff with wires at 1 and 2 | doc/review_runs.rst | 17 CPU minutes on revision 14b2f7b |
| `make launch` | the logic's flow into build/flow, which rewrites flow/launch_delay.txt from the word's clock-to-output (`make flow` runs the flow alone) | doc/flow.md | 8 to 9 CPU minutes |
| `make power` | the block benches at tt with each block on its own supply, then the power budget against a signoff run's lane energy and flow power report (LANE_RUN, default build/signoff/bastap) | doc/datasheet.md, Power budget | 7 CPU minutes on revision 6dd0c82 |
| `make plots` | the eyes, bathtub and training trace of a signoff run (PLOTS_RUN, default build/signoff/bastap) | doc/datasheet.md, Plots | under a minute |

While you work on one block, run one bench at one corner, for example `signoff sim signoff/bastap.toml duty --corner ss`. The lane bench at one corner without its doubled-wire variant is `signoff sim signoff/bastap.toml lane --corner tt --at wscale=1`.

## The lane deck

benches/lane.py builds the lane deck from these subcircuits, every one of them transistors or passive parts:

| Level | Subcircuits | Source |
|---|---|---|
| Leaf cells | ckbuf, dcc_trim, div2_tspc, mux2_latch, mux2_tspc, latch_hr, sel2, ck_delay, predrv, cml_pair, tail_unit, bias, term_pad, duty_rc, strongarm | xschem/*.sch, netlisted into build/xschem |
| Blocks | clkgen, serializer, ffe_delay, ffe_driver, duty_detector | spice/*.sp |
| Top | bastap | spice/bastap.sp |
| Channel | channel, channel_ladder, channel_section, channel_series, channel_shunt, channel_line | spice/channel.sp |
| Bench word source | word_source (rtl/bench/word_source_top.sv, which runs bastap_logic from reset, through d_cosim, then a bridge with 5 ps edges through a resistor a bit that stands in for the logic's output cell) | benches/word_source.sp |

No behavioural stand-in, ideal switch, delay or amplifier sits in or between the slice's blocks. The only ideal parts are the resistors and capacitors (scaled by rscale and cscale), the bench's sources, and the word source's bridges, resistors and launch delay, which stand in for the logic's output flip-flops, clock tree and clock-to-output. The launch delay at each corner is read from flow/launch_delay.txt, which `make launch` generates from the flow's clock-to-output.

The word source's resistor gives the delay slope per fF of the kit's BUFx2_ASAP7_75t_L, the logic's output cell, at the corner: 2.47, 3.70 and 1.68 kΩ at tt, ss and ff for slopes of 1.71, 2.56 and 1.16 ps/fF, the cell's rising edge, which is the slower one. Doubled wires therefore move the word as far as they would move the cell (10.2, 15.4 and 6.9 ps for the 6 fF of the word wire). The cell's 20 to 80 % edges at the word wire (18.5, 27.9 and 12.8 ps) are faster than any resistor with that slope allows, so the stand-in's edges are 3.7, 5.5 and 2.3 ps slower than the cell's. The launch delays allow the word source 16 ps from its launch to the rank 0 pin, and the stand-in moves its launch by its own delay beyond that, rounded to whole picoseconds. The values are keyed on the supply, so a crossed corner at 0.665 V takes the ss values. The word source check (`signoff sim signoff/bastap.toml word_source_check --corner CORNER`) simulates the cell and the stand-in side by side at the word wire of wscale 1 and 2 and prints both slopes and edges, from the kit's transistors and the stand-in. These figures come from its runs in build/wires on revision 047eb46.

## Documents

| Page | Contents |
|---|---|
| doc/clkgen.md | Clock buffer, seven-bit duty trim and divider |
| doc/serializer.md | 32:2 serializer (mux2_latch in ranks 0 to 2, mux2_tspc in rank 3) |
| doc/ffe_delay.md | Latch-and-selector tap delay, with the duty replica |
| doc/ffe_driver.md | CML driver, tail DACs, bias and termination |
| doc/duty.md | Duty detector, the duty bench and the detector bench |
| doc/logic.md | Logic: registers, bring-up, duty loop, logic bench and reset test |
| doc/model.md | Real-number model, its parameters and its agreement with the transistors |
| doc/channel.md | Channel model and its pulse check |
| doc/lane.md | The lane bench, its measurements and its simulation cost |
| doc/junctions.md | Source and drain junction rule on every device, and its capacitance per fin |
| doc/flow.md | The logic's flow: configuration, constraints, slack, clock-to-output and the lane's launch delays |
| doc/datasheet.md | Datasheet: ports, registers, bring-up, results at every corner, doubled wires, crossed corners, power budget and plots |
| doc/corners.md | Crossed corners, written by `make corners` |
| doc/wires_doubled.md | Every block bench with wires at 1 and 2, side by side, written by `make wires` |
| doc/design_review.rst | Design reviews of the plan and of the first lane, with the runs that cover each finding |
| doc/failures/ | Design failures met on the way, each with its cause and fix |

The open items (rows not met, and parts of the specification not built yet) are listed in signoff/pending, which CI prints at the end of every run.
