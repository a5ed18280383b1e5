# bastap

bastap is a 25 Gb/s NRZ transmitter slice for accelerator board links, designed on the ASAP7 predictive PDK with low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C. It takes a 32-bit word at 781.25 MHz, serializes it with half-rate clocking from a 12.5 GHz differential clock, and drives the pad through a three-tap CML FFE (pre, main, post). The taps are 1 UI apart because three half-rate 2:1 selectors read even and odd streams that half-rate latches have delayed by one UI each, so no latch or clock runs at 25 GHz. This is a pre-layout design: leaf cells are xschem schematics, everything above them is hand-written SPICE, and every figure below comes from ngspice.

```
 CKP/CKN 12.5 GHz ─► ckbuf + dcc_trim ─┬─ CK/CKB ───────────────────────────┐
                                       ├─► clkdiv16 ─ C2 C4 C8 WCK          ▼
                                       │               │            ffe_delay: 7 latch_hr, 3 sel2
      logic (PRBS7) ◄── WCK ◄──────────┘               ▼            PRE MAIN POST at 25 Gb/s
      D[31:0] ───────────────────────► serializer 32:2 (mux2_tspc) ─ E/O ─►┘
                                                                     ▼
                  ffe_driver: predrv, cml_pair, tail_unit DACs, bias, term_pad ─► TXP/TXN
                                                                     ▼
                  channel (stripline model, 14 dB at 12.5 GHz) ─► far end 50 Ω to VDD, 150 fF
```

## Results

RESULTS_TABLE

## What you need

The flow runs on a Linux machine with these tools on PATH:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending. |
| ngspice 45 with OSDI and XSPICE (d_cosim, ivlng) | Every simulation |
| xschem | Netlisting the leaf cells |
| Icarus Verilog (iverilog) | The RTL word source inside ngspice, and the RTL tests |
| Verilator | Lint of the RTL |
| Python 3.11 | Benches, measurements and plots (packages pinned in requirements.txt, installed into .venv by make) |

The ASAP7 kit must be under `$PDK_ROOT/asap7` (models/ngspice, models/osdi/bsimcmg.osdi and the standard-cell SPICE netlists).

## Running

Two commands do all the set-up on a fresh machine. To run the transistor lane at the typical corner and print its figures, with its eye diagram left in the run folder:

```
make lane
```

To pass the tests (the project's own tests, then `signoff run signoff/bastap.toml`, whole):

```
make test
```

`bash .ci/run` also installs the system packages, checks that every tool is there, runs `make test` and prints signoff/pending.

While you work on one block, run one bench at one corner, for example `signoff sim signoff/bastap.toml driver --corner ss`.

## The lane deck

LANE_SUBCIRCUITS

## Documents

| Page | Contents |
|---|---|
| doc/clkgen.md | Clock buffer, duty trim and divider |
| doc/serializer.md | TSPC 32:2 serializer |
| doc/ffe_delay.md | Latch-and-selector tap delay |
| doc/ffe_driver.md | CML driver, tail DACs, bias and termination |
| doc/channel.md | Channel model and its pulse check |
| doc/lane.md | The lane bench and its measurements |
| doc/design_review.rst | Design review of the plan, with the runs that cover each finding |
| doc/failures/ | Design failures met on the way, each with its cause and fix |

The open items (rows not met, and parts of the specification not built yet) are listed in signoff/pending, which CI prints at the end of every run.
