# bastap

bastap is a 25 Gb/s NRZ transmitter slice for accelerator board links, designed on the ASAP7 predictive PDK with low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C. It takes a 32-bit word at 781.25 MHz, serializes it with half-rate clocking from a 12.5 GHz differential clock, and drives the pad through a three-tap CML FFE (pre, main, post). The taps are 1 UI apart because three half-rate 2:1 selectors read even and odd streams that half-rate latches have delayed by one UI each, so no latch or clock runs at 25 GHz. A duty-cycle loop trims the half-rate clock so that the odd and even UIs stay equal, and the logic brings the slice up and holds its codes. This is a pre-layout design: leaf cells are xschem schematics, everything above them is hand-written SPICE, the logic is SystemVerilog, and the real-number model that chooses the tap codes is SystemVerilog run in Verilator.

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

Every figure below comes from transistors (the schematic netlists of the leaf cells, no layout) in the run of `bash .ci/run` on a clean clone of this revision, which runs `signoff run signoff/bastap.toml` whole. The lane compares 160 bits of PRBS7 a run. A run that short proves no low error rate, and ngspice's devices are silent in transient, so the eyes carry no noise.

| Row (the specification's limit) | tt | ss | ff | Bench |
|---|---|---|---|---|
| PRBS7 errors through the channel (0) | 0 of 160 | 0 of 160 | 0 of 160 | lane |
| Far-end eye height at ss (at least 35 mV) | 53.0 mV | 38.6 mV | 35.9 mV | lane |
| Far-end eye width at ss (at least 0.35 UI) | 0.875 UI | 0.85 UI | 0.85 UI | lane |
| Energy from clock input to pad at tt (at most 1.8 pJ/bit) | 0.218 pJ/bit | 0.190 pJ/bit | 0.255 pJ/bit | lane |
| Output return loss to 6.25 GHz (at least 10 dB) | 14.0 dB | 12.9 dB | 14.8 dB | driver |
| Post-cursor de-emphasis range at ss (at least 8 dB) | 23.3 dB | 22.8 dB | 23.5 dB | driver |
| Channel loss at 12.5 GHz (13.5 to 14.5 dB) | 14.0 dB | 14.0 dB | 14.0 dB | channel (model of the board) |
| Rank 0 setup / hold at the slice's pins | 1102 / 176 ps | 940 / 336 ps | 1179 / 99 ps | lane |

![Far-end eye at tt](doc/img/eye_tt.png)

![Channel loss and pulse](doc/img/channel_loss.png)

The eye is written by benches/lane.py (through benches/plot_eye.py) into the lane's run folder and copied here from the tt run above. The channel plot is made by scripts/plot_channel.py from the channel model.

With every wire load doubled at ss, the lane makes 9 errors in 160 bits and its eye is closed (-28.7 mV), because the crossing from the serializer into ffe_delay misses (see doc/design_review.rst). The driver keeps 12.5 dB of return loss there. These rows are reported and gate nothing.

The lane uses first-cut tap codes (pre 2, main 20, post 8 units of 0.25 mA). The real-number model, the duty detector and loop, the logic and its flow are not built yet, so their rows (model agreement, model eye height, duty mismatch, logic bench and reset, flow) stand open in signoff/pending.

A lane run costs 5.8 CPU seconds a simulated UI at tt (the aim is at most 1), about 34 CPU minutes for its 350 UIs at tt (ss 27, ff 50), and the four lane runs of CI go in parallel. The whole CI run took 51 minutes on 8 cores, most of it the ff lane, against an aim of 30.

## What you need

The flow runs on a Linux machine with these tools on PATH:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending. |
| ngspice 45 with OSDI and XSPICE (d_cosim, ivlng) | Every circuit simulation |
| xschem | Netlisting the leaf cells |
| Icarus Verilog (iverilog) | The logic inside the lane through d_cosim, the logic bench and the reset test |
| Verilator 5 with `--timing`, and a C++20 compiler | Lint of the logic, and the real-number model, which make builds once into build/model |
| Yosys with read_slang | A synthesis check of the logic (every module maps to gates with no latch) |
| Python 3.11 | Benches, measurements and plots (packages pinned in requirements.txt, installed into .venv by make) |

The ASAP7 kit must be under `$PDK_ROOT/asap7` (models/ngspice, models/osdi/bsimcmg.osdi and the standard-cell SPICE netlists).

## Running

Two commands do all the set-up on a fresh machine. To run the model and the transistor lane at the typical corner and print their figures, with the eye diagrams left in the run folder:

```
make lane
```

To pass the tests (the project's own tests, then `signoff run signoff/bastap.toml`, whole):

```
make test
```

`bash .ci/run` also installs the system packages, checks that every tool is there, runs `make test`, prints signoff/pending and the CPU time of the run.

While you work on one block, run one bench at one corner, for example `signoff sim signoff/bastap.toml duty --corner ss`. The lane bench at one corner without its doubled-wire variant is `signoff sim signoff/bastap.toml lane --corner tt --at wscale=1`.

## The lane deck

benches/lane.py builds the lane deck from these subcircuits, every one of them transistors or passive parts:

| Level | Subcircuits | Source |
|---|---|---|
| Leaf cells | ckbuf, dcc_trim, div2_tspc, mux2_latch, mux2_tspc, latch_hr, sel2, ck_delay, predrv, cml_pair, tail_unit, bias, term_pad, duty_rc, strongarm | xschem/*.sch, netlisted into build/xschem |
| Blocks | clkgen, serializer, ffe_delay, ffe_driver, duty_detector | spice/*.sp |
| Top | bastap | spice/bastap.sp |
| Channel | channel, channel_ladder, channel_section, channel_series, channel_shunt, channel_line | spice/channel.sp |
| Bench word source | word_source (rtl/bench/word_source_top.sv, which runs bastap_logic from reset, through d_cosim, then a bridge with 15 ps edges through 1.5 kΩ a bit) | benches/word_source.sp |

No behavioural stand-in, ideal switch, delay or amplifier sits in or between the slice's blocks. The only ideal parts are the resistors and capacitors (scaled by rscale and cscale), the bench's sources, and the word source's bridges, resistors and launch delay, which stand in for the logic's output flip-flops, clock tree and clock-to-output.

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
| doc/design_review.rst | Design reviews of the plan and of the first lane, with the runs that cover each finding |
| doc/failures/ | Design failures met on the way, each with its cause and fix |

The open items (rows not met, and parts of the specification not built yet) are listed in signoff/pending, which CI prints at the end of every run.
