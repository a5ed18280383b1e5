# bastap datasheet

bastap is a 25 Gb/s NRZ transmitter slice for accelerator board links, on the ASAP7 predictive PDK with low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ±5 % from -40 to 125 °C. It takes a 32-bit word at 781.25 MHz, serializes it with half-rate clocking from a 12.5 GHz differential clock, and drives the pad through a three-tap CML FFE (pre, main, post). The taps are 1 UI apart because three half-rate 2:1 selectors read even and odd streams that half-rate latches have delayed by one UI each, so no latch or clock runs at 25 GHz. A duty-cycle loop trims the half-rate clock so that the even and odd UIs stay equal, and the slice's logic brings it up, runs the loop and holds the tap codes.

The slice is a pre-layout design. Its leaf cells are xschem schematics and everything above them is SPICE, simulated with junction areas and estimated wire loads but without layout. The logic is SystemVerilog, placed and routed by the kit's stock OpenROAD flow. Every figure below says whether it comes from transistors (ngspice on the schematic netlists), from the real-number model, from the routed logic (OpenSTA) or from the RTL, and names the run that made it.

```
 CKP/CKN 12.5 GHz ─► ckbuf + dcc_trim ─┬─ CK/CKB ─► ck_delay ─ CKD/CKBD ───────┐
        TRIM[6:0] ─────────┘           ├─► clkdiv16 ─ C2 C4 C8 WCK            ▼
                                       │               │            ffe_delay: 7 latch_hr, 3 sel2,
  logic (bastap_logic) ◄── WCK ◄───────┘               ▼            replica sel2 ─ DY/DYB ─► duty_detector
      D[31:0] ───────────────────────► serializer 32:2 ─ E/O ─►     PRE MAIN POST at 25 Gb/s
      TRIM SWAP TAPS ◄── registers, bring-up, duty loop ◄────────────────── DCC_UP ◄──────────┘
                                                                     ▼
                  ffe_driver: predrv, cml_pair, tail_unit DACs, bias, term_pad ─► TXP/TXN
```

## Operating conditions

| Corner | Process | VDD | Temperature | R and C | Wire load a net |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | nominal | 0.15 fF |
| ss | ss | 0.665 V | 125 °C | +10 % | 0.15 fF |
| ff | ff | 0.735 V | -40 °C | -10 % | 0.15 fF |

The SPICE levels add estimated routes at 0.2 fF/µm (the CK spine, the tap lines, the word and the pad leads). In the doubled-wire study every wire load is doubled (wscale = 2). Mismatch is a threshold offset of 30 mV for one fin, falling as 1/sqrt(fins), drawn from 16 fixed seeds in the duty testbench. The channel is the project's own model of a 100 Ω coupled stripline of about 180 mm, with 14.0 dB of loss at 12.5 GHz between 50 Ω ports, and the far end is a 50 Ω receiver to VDD with 150 fF per side. No compliance with a standard is claimed.

## Ports

| Port | Direction | Description |
|---|---|---|
| CKP, CKN | in | 12.5 GHz differential clock, 0 to VDD per side with 10 ps edges (20 to 80 %), 50 Ω source |
| D[31:0] | in | Word from the logic, launched on WCK. Bit 0 is sent first. |
| WCK | out | 781.25 MHz word clock to the logic |
| TRIM[6:0] | in | Duty trim code, nominal 64. A higher code lengthens CK's high phase. |
| SWAP | in | Replica polarity for the second duty lock |
| PRECODE[2:0], MAINCODE[4:0], POSTCODE[3:0] | in | Tap currents in units of 0.25 mA (pre 0 to 1.75 mA, main 0 to 7.75 mA, post 0 to 3.75 mA) |
| DCC_UP | out | Duty detector decision, valid one WCK cycle after each rising edge |
| IREF | in | 50 µA reference current, sunk by the driver |
| TXP, TXN | out | Pad, 50 Ω to VDD and 150 fF to VSS per side |
| VDD, VSS | supply | 0.7 V ±5 % |

## Registers

The logic (bastap_logic) runs on WCK with a synchronous active-low reset and a register port of 3 address bits and 32 data bits.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] start, [3:2] pattern (0 fixed word, 1 PRBS7, 2 PRBS31, 3 clock) | PRBS7 |
| 1 | TAPS | [2:0] pre, [7:3] main, [11:8] post | 2, 20, 8 |
| 2 | DCC | [6:0] code, [7] manual, [8] swap, [9] locked, [10] fail | code 64 |
| 3 | STATUS | [2:0] state, [3] timeout (a DCC or TAPS time-out in this bring-up), [4] tap_error, [5] dcc_fail, [6] dcc_locked, [13:7] and [20:14] the two lock codes, [23:21] the step whose time-out fired first (2 DCC, 3 TAPS, 0 for none) | 0 |
| 4 | WORD | [31:0] fixed word | 0 |

A TAPS write of more than 32 units (8 mA) in all is refused, and STATUS.tap_error is set. doc/logic.md gives every field and the loop's rules.

## Bring-up

Bring-up starts when CTRL.enable and CTRL.start are written together, and ends in MISSION in every case, so that software reads the flags.

| Step | What happens | Length |
|---|---|---|
| RESET | Flags and lock codes cleared, trim at 64 with SWAP clear | 4 cycles, no time-out |
| SETTLE | The driver bias and the dividers settle | 64 cycles (82 ns), no time-out |
| DCC | The clock pattern is sent, and the duty loop locks with SWAP clear and then with SWAP set and applies the mean of the two codes | until both locks end. Time-out 4096 cycles (5.24 µs), after which trim 64 with SWAP clear and DCC.fail |
| TAPS | Waits for an accepted TAPS write made since the start (one in an earlier step counts), then 64 cycles for the bias to settle on its new load | time-out 4096 cycles without a write, after which the reset taps 2, 20, 8 are applied |
| MISSION | CTRL.pattern is sent with the applied codes | until stopped |

The loop waits 16 cycles after each trim step, takes a majority of three decisions and steps by one code, and a lock ends at its second reversal. A lock that sits at a rail and still asks to go further for eight steps sets DCC.fail and keeps the rail code. When the two locks rail at opposite ends the detector is taken as stuck, and the loop applies code 64 with DCC.fail. A time-out sets STATUS.timeout and goes on with the safe setting. The tap codes are chosen by a search on the model (every legal setting, 2815 in all) and written through TAPS while the sequencer waits in TAPS. The training trace below shows one bring-up and the search at tt.

## Results

Every figure in this section comes from the CI run of revision 21f38b1 (`bash .ci/run` on a clean clone, which runs `signoff run signoff/bastap.toml` whole), unless a row says otherwise. Transistor figures come from the schematic netlists of the leaf cells with junction areas and no layout. Each lane run compares 128 bits of PRBS7, which proves no low error rate, and ngspice's devices are silent in transient, so the transistor eyes carry no noise.

| Figure (limit) | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|
| PRBS7 errors through the channel (0) | 0 of 128 | 0 of 128 | 0 of 128 | transistors | lane |
| Far-end eye height, chosen taps, at the logic's trim code (at least 35 mV at ss) | 89.1 mV | 87.8 mV | 86.9 mV | transistors | lane |
| Far-end eye width, chosen taps (at least 0.35 UI at ss) | 0.887 UI | 0.869 UI | 0.889 UI | transistors | lane |
| Energy from clock input to pad (at most 1.8 pJ/bit at tt) | 0.300 pJ/bit | 0.270 pJ/bit | 0.332 pJ/bit | transistors | lane |
| Output return loss to 6.25 GHz (at least 10 dB) | 13.3 dB | 12.3 dB | 14.1 dB | transistors | driver |
| Post-cursor de-emphasis range (at least 8 dB at ss) | 22.9 dB | 22.2 dB | 23.1 dB | transistors | driver |
| Odd/even UI mismatch after duty trim, worst of 16 seeds (at most 3 ps) | 1.34 ps | 2.85 ps | 0.85 ps | transistors with threshold mismatch | duty |
| Odd/even UI mismatch untrimmed, worst of 16 seeds (reported) | 3.75 ps | 7.85 ps | 2.70 ps | transistors with threshold mismatch | duty |
| Pulse width distortion at the pad after trim, worst of 16 seeds (reported) | 0.76 ps | 1.30 ps | 0.53 ps | transistors with threshold mismatch | duty |
| Model eye height against the transistors, worst of three settings (at most 20 %) | 3.4 % | 2.7 % | 2.7 % | model and transistors | lane |
| Model eye height against the transistors, every wire doubled (project row, at most 20 % at ss) | | 2.1 % | | model and transistors | lane |
| Model far-end eye height, chosen taps (at least 35 mV) | 90.4 mV | 89.9 mV | 88.0 mV | model | model |
| Bathtub width at 1e-12 (stretch, estimate) | 0.772 UI | 0.774 UI | 0.769 UI | model | model |
| Channel loss at 12.5 GHz between 50 Ω ports (13.5 to 14.5 dB) | 14.0 dB | 14.0 dB | 14.0 dB | model of the board | channel |
| DCC_UP sign errors at ±10 ps, SWAP clear and set (0) | 0 | 0 | 0 | transistors | detector |
| Rank 0 setup / hold at the slice's pins, with the flow's launch delays (plan: at least 15 ps) | 352 / 286 ps | 57 / 582 ps | 504 / 136 ps | transistors | lane |
| Driver swing, PRBS7 (reported) | 378 mVppd | 378 mVppd | 368 mVppd | transistors | driver |
| VB / tail gate ripple under PRBS7, peak to peak (reported) | 0.50 / 2.45 mV | 0.34 / 2.04 mV | 0.61 / 2.55 mV | transistors | driver |
| Duty trim code that the logic found on the model, held on the lane's TRIM pins | 67 | 66 | 67 | model | model, lane |

The bathtub assumes 0.3 ps rms random jitter and far-end noise of 0.558, 0.568 and 0.551 mV rms at tt, ss and ff (the driver's noise from a .noise run and 0.5 mV rms at the receiver), and no other jitter than the ISI and duty mismatch in the model's waveform. It is an estimate over 232 to 241 bits, not a measured error rate. The transistor lane holds TRIM at the trim code in the last row, with SWAP clear, as the logic applies it in MISSION.

### Logic

| Figure (limit) | Value | Source | Bench |
|---|---|---|---|
| Logic bench failures, unreachable case included (0) | 0 of 71 cases | RTL in Icarus around the real-number duty path | logic |
| Unknown outputs after reset (0) | 0 | RTL in Icarus | logic |
| Violations after detailed routing (0) | 0 | routed logic | flow |
| Worst setup slack at the slow library corner, 5 % derate (at least 0) | 33.9 ps | routed logic, extracted wires | flow |
| Worst hold slack at the fast library corner, 5 % derate (at least 0) | 11.4 ps | routed logic, extracted wires | flow |
| Word clock-to-output, earliest and latest bit, slow library | 266.9 to 567.9 ps | routed logic, extracted wires | flow |
| Word clock-to-output, earliest and latest bit, fast library | 134.8 to 283.5 ps | routed logic, extracted wires | flow |
| Logic power at 781.25 MHz, typical library, vectorless | 720 µW | routed logic, extracted wires | flow |

The kit's slow library is characterised at 0.63 V and 100 °C and its fast one at 0.77 V and 25 °C, so neither is one of the slice's corners. The lane launches the word 552, 268 and 119 ps after WCK at ss, tt and ff: the latest bit at the slow library, the midpoint at the typical library and the earliest bit at the fast library, each less the word source's own 16 ps (doc/flow.md).

### FFE settings

The model chose pre 1, main 22, post 9 at tt and ff and pre 2, main 21, post 9 at ss. The lane runs those codes and two other settings and compares each eye height with the model's.

| Setting (pre, main, post) | tt transistors / model | ss transistors / model | ff transistors / model |
|---|---|---|---|
| Chosen | 88.5 / 90.7 mV | 86.7 / 89.3 mV | 86.8 / 88.5 mV |
| 0, 22, 10 | 85.9 / 90.0 mV | 83.5 / 88.0 mV | 84.5 / 87.7 mV |
| 2, 20, 8 | 83.9 / 85.3 mV | 81.0 / 84.3 mV | 82.1 / 83.4 mV |

## Doubled wires

With every wire load doubled, the lane at ss in the same CI run makes no error in 128 bits at the codes that the model chooses there (1, 21, 10) and trim code 65, with an eye of 82.7 mV and 0.919 UI, against 87.8 mV and 0.869 UI with normal wires. The model reads 84.4 mV, 2.1 % high (project row, at most 20 %). The driver keeps 12.9, 11.9 and 13.6 dB of return loss at tt, ss and ff. The block testbenches were run at wscale 1 and 2 by `make wires` on revisions 14b2f7b and ff28e37, before the launch delays came from the flow (doc/wires_doubled.md). The margins that move most are below, each the worst over tt, ss and ff, from transistors.

| Figure (limit or aim) | Wires at 1 | Wires at 2 | Run |
|---|---|---|---|
| Rank 3 crossing, L1E setup (at least 15 ps) | 21.2 ps (ss) | 14.7 ps (ss), missed | make wires, ff28e37 |
| Rank 3 crossing, entry hold (at least 15 ps) | 17.9 ps (ff) | 20.8 ps (ff) | make wires, ff28e37 |
| Duty trim range about code 64 (at least ±8 ps) | +5.09 / -5.22 ps (ff), missed | +4.04 / -4.24 ps (ff), missed | make wires, ff28e37 |
| Largest duty trim step (at most 0.4 ps) | 0.38 ps (ss) | 1.53 ps (ss), missed | make wires, ff28e37 |
| ffe_delay entry setup / hold (at least 15 ps) | 44 / 25 ps | 44 / 24 ps | make wires, ff28e37 |
| Rank 2 settle margin (at least 15 ps) | 32.4 ps (ss) | 26.5 ps (ss) | make wires, ff28e37 |
| Return loss (at least 10 dB) | 12.3 dB (ss) | 11.9 dB (ss) | the CI run above |
| Far-end eye at ss (at least 35 mV) | 87.8 mV | 82.7 mV | the CI run above |

## Crossed corners

Each block's shortest testbench also runs at the crossings that the ranges allow: ss at -40 °C, ff at 0.665 V and 125 °C, and ss and ff with R and C moved against the process (`make corners`, doc/corners.md, revisions 14b2f7b and 418ae0d, transistors). Every block works at every crossed corner with two exceptions.

| Testbench | ss, -40 °C | ff, 125 °C, 0.665 V | ss, R and C -10 % | ff, R and C +10 % |
|---|---|---|---|---|
| crossing, worst setup / hold | 24.1 / 24.3 ps | 27.5 / 22.3 ps | 20.9 / 30.4 ps | 30.2 / 16.9 ps |
| dcc_range, range about code 64 | +12.6 / -13.2 ps | +5.8 / -5.9 ps, missed | +8.8 / -9.1 ps | +8.7 / -8.9 ps |
| duty, trimmed mismatch (seeds 1 and 2) | 0.66 ps | 0.55 ps | stopped | 0.41 ps |
| serializer, word order errors | 0 | 0 | 0 | 0 |
| detector, sign errors | 0 | 0 | 0 | 0 |

The duty testbench stopped at ss with R and C 10 % low because the StrongARM decided inconsistently within 0.11 mV of its threshold on seed 1. The driver keeps at least 12.3 dB of return loss at the crossed corners and with IREF at ±10 %.

## Power budget

The budget adds up the slice's supply power block by block at tt, each block on its own supply in its own testbench, and sets the sum beside the lane's energy per bit.

<!-- power budget: written by scripts/power_budget.py (make power) -->
| Block | Bench | Power (µW) | Energy (fJ/bit) | Share of the total |
|---|---|---|---|---|
| Clock buffer and duty trim (ckbuf, dcc_trim) | clkgen | 443.8 | 17.75 | 5.2 % |
| ck_delay | ffe_delay | 324.7 | 12.99 | 3.8 % |
| Divider (four div2_tspc) | clkgen | 120.2 | 4.81 | 1.4 % |
| Serializer (mux2_latch, mux2_tspc) | serializer | 147.6 | 5.90 | 1.7 % |
| Latches and selectors (seven latch_hr, four sel2) | ffe_delay | 483.7 | 19.35 | 5.7 % |
| Predrivers and tail DAC code inverters | driver | 711.8 | 28.47 | 8.3 % |
| Bias reference (IREF, 50 µA) | driver | 35.0 | 1.40 | 0.4 % |
| Tails, share through the on-chip 50 Ω termination | driver | 2762.5 | 110.50 | 32.4 % |
| Tails, share through the far-end 50 Ω termination | driver | 2762.5 | 110.50 | 32.4 % |
| Duty detector (duty_rc, strongarm) | detector | 4.8 | 0.19 | 0.1 % |
| Logic (bastap_logic) | OpenROAD power report | 742.3 | 29.69 | 8.7 % |
| Total | | 8538.9 | 341.56 | 100 % |

Every block but the logic is a transistor figure (schematic netlists of the leaf cells, no layout) from a block bench at tt, `signoff sim signoff/bastap.toml BENCH --corner tt --at wscale=1 --out build/power/BENCH` for BENCH in clkgen, detector, driver, ffe_delay, serializer. They ran on revision 6dd0c82. Energy is power over 25 Gb/s. The logic's figure is the OpenROAD flow's power report, read from build/signoff/bastap/spec/flow/tt/command.log (the flow bench of the CI run of 6dd0c82, copied into build/signoff/bastap; typical library, vectorless).

The blocks that the lane's energy counts (all but the logic) add up to 7796.6 µW, or 0.3119 pJ/bit, against the lane's energy_pj of 0.3005 pJ/bit in build/signoff/bastap/spec/lane/tt/command.log, a difference of +3.8 %.

The far-end termination carries 32.4 % of the total (35.4 % of what the lane counts), because the lane's energy includes the far-end receiver's supply. The split of the tail current is that of the driver bench, whose 50 Ω line ends at the pad, so in the lane the channel's resistance moves a little of it to the on-chip termination. The serializer bench carries its own 5-bit word codes, not PRBS7.

You can rerun the benches and the table with `make power LANE_RUN=FOLDER LOGIC_POWER=FILE`, or the table alone with `make power_table`.
<!-- end of power budget -->

## Plots

The plots are made by committed scripts: scripts/plot_channel.py from the channel model, and scripts/plot_datasheet.py (`make plots`) from the lane and model folders of a signoff run. The eyes, the bathtub and the training trace below come from the CI run named above.

![Channel loss and pulse response](img/channel_loss.png)

![Far-end eye at tt, transistors](img/eye_tt.png)

![Far-end eye at ss, transistors](img/eye_ss.png)

![Far-end eye at ff, transistors](img/eye_ff.png)

![Bathtub estimate from the model at tt, ss and ff](img/bathtub.png)

![Training trace at tt from the model: trim code through bring-up, and the tap search](img/training_tt.png)

## Open items

The rows of the specification are met at every corner. signoff/pending lists what is not met yet: the duty trim's range at ff (±5.1 ps against ±8 ps) and its step with doubled wires at ss (1.53 ps against 0.4 ps), the rank 3 crossing at ss with doubled wires (14.7 ps against 15 ps), the return loss aim of 14 dB (12.3 dB at ss), the duty testbench's stop at ss with R and C 10 % low, the duty testbench's CPU time a seed, and the CI run's time and CPU time. Three margins of the analog blocks are open and not built yet: the duty row judged at |mean| + 3σ with every tap on, a tap write in MISSION that collapses the output for 12 to 17 ns at the major carry, and the memory of the clock path at ss.
