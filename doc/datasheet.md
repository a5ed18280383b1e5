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
| 2 | DCC | [6:0] manual code, [7] manual, [8] manual swap, [9] locked, [10] fail | code 64 |
| 3 | STATUS | Read only, see below | 0x4000_0000 |
| 4 | WORD | [31:0] fixed word | 0 |

A TAPS write of more than 32 units (8 mA) in all is refused, and STATUS.tap_error is set. The Logic page gives every field and the loop's rules.

### STATUS

| Bits | Field | Meaning |
|---|---|---|
| [2:0] | state | Sequencer step: 0 RESET, 1 SETTLE, 2 DCC, 3 TAPS, 4 MISSION. Codes 5 to 7 are never used. |
| [3] | timeout | A DCC or TAPS time-out fired in this bring-up |
| [4] | tap_error | The last TAPS write was refused |
| [5] | dcc_fail | A lock railed, the two locks railed at opposite ends, or DCC timed out |
| [6] | dcc_locked | Both locks ended without a fail |
| [13:7] | lock_clear | Lock code with SWAP clear |
| [20:14] | lock_set | Lock code with SWAP set |
| [23:21] | timeout_state | The step whose time-out fired first (2 DCC, 3 TAPS, 0 none) |
| [30:24] | trim | Trim code applied on the TRIM pins |
| [31] | swap | SWAP applied on its pin |

To read the applied trim, read STATUS and take bits [30:24]. In MISSION after a good lock it is the rounded mean of lock_clear and lock_set, with swap clear. After a fail it is the rail code or 64, and with DCC.manual set it is the manual code. DCC[6:0] reads back the manual code that was written, not the applied one. At reset STATUS reads 0x4000_0000 (trim 64, every other field 0).

### Register port timing

The host runs on WCK, which the slice drives at 781.25 MHz (1280 ps). The logic's flow times the port against these constraints at the logic's clock pin, with 10 ps of clock uncertainty and a 5 % derate.

| Port | Direction | Constraint against the rising edge of WCK |
|---|---|---|
| rst_n, reg_write, reg_addr[2:0], reg_wdata[31:0] | in | Launched by the host on WCK, valid at most 256 ps after the edge (input delay 256 ps max, 0 min) |
| reg_rdata[31:0] | out | Captured by the host on the next edge. The read port must leave 256 ps before it (output delay 256 ps max, 0 min). |

A write takes effect on the first rising edge of WCK with reg_write asserted. The read data is a multiplexer of the address and the registers, so an address launched on one edge is read on the next. Reset is synchronous, so WCK must run while rst_n is held low. The reset test holds it for three edges. The Logic flow page gives the slack of these paths at the kit's library corners.

## Bring-up

Bring-up starts when CTRL.enable and CTRL.start are written together, and ends in MISSION in every case, so that software reads the flags.

| Step | Code | What happens | Length |
|---|---|---|---|
| RESET | 0 | Flags and lock codes cleared, trim at 64 with SWAP clear | 4 cycles, no time-out |
| SETTLE | 1 | The driver bias and the dividers settle | 64 cycles (82 ns), no time-out |
| DCC | 2 | The clock pattern is sent, and the duty loop locks with SWAP clear and then with SWAP set and applies the mean of the two codes | until both locks end. Time-out 4096 cycles (5.24 µs), after which trim 64 with SWAP clear and DCC.fail |
| TAPS | 3 | Waits for an accepted TAPS write made since the start (one in an earlier step counts), then 64 cycles for the bias to settle on its new load | time-out 4096 cycles without a write, after which the reset taps 2, 20, 8 are applied |
| MISSION | 4 | CTRL.pattern is sent with the applied codes | until stopped |

The loop waits 16 cycles after each trim step, takes a majority of three decisions and steps by one code, and a lock ends at its second reversal. A lock that sits at a rail and still asks to go further for eight steps sets DCC.fail and keeps the rail code. When the two locks rail at opposite ends the detector is taken as stuck, and the loop applies code 64 with DCC.fail. A time-out sets STATUS.timeout and goes on with the safe setting. The tap codes are chosen by a search on the model (every legal setting, 2815 in all) and written through TAPS while the sequencer waits in TAPS. To bring the slice up, you write CTRL with enable and start, poll STATUS until state reads 3, write TAPS, and poll until state reads 4. The time-outs bound a bring-up to about 8,330 cycles (10.7 µs): 4 in RESET, 64 in SETTLE, at most 4096 in DCC and, in TAPS, a write just before its 4096-cycle time-out followed by 64 cycles of settling.

### Lock time

The table gives one bring-up of the model at each corner, from the model's training trace in the sign-off run. The model writes its taps 16 cycles after it reads the TAPS step, so the time to MISSION includes that wait and the 64 cycles of bias settling.

<!-- begin table bringup: generated by scripts/results_tables.py from the sign-off run of revision c217618 in build/signoff/bastap; do not edit -->
Generated by scripts/results_tables.py from the sign-off run of revision c217618 (build/signoff/bastap).

| Bring-up in the model | tt | ss | ff |
|---|---|---|---|
| Cycles from the start to the end of SETTLE, then of DCC | 68 cycles (87 ns), then 374 cycles (479 ns) | 68 cycles (87 ns), then 412 cycles (527 ns) | 68 cycles (87 ns), then 374 cycles (479 ns) |
| Duty loop alone, both locks (cycles in DCC) | 306 cycles (392 ns) | 344 cycles (440 ns) | 306 cycles (392 ns) |
| Cycles from the start to MISSION, with the taps written 16 cycles into TAPS | 455 cycles (582 ns) | 493 cycles (631 ns) | 455 cycles (582 ns) |
| Lock code with SWAP clear / set, and the applied trim code | 69 / 69, applied 69 | 70 / 70, applied 70 | 69 / 69, applied 69 |
<!-- end table bringup -->

The logic bench gives the same steps around its linear duty path model, with the corner's trim step and untrimmed error (RTL in Icarus, `signoff sim signoff/bastap.toml logic --corner tt --out build/d/logic` on revision 04eccd3). In its cases bring_up_tt, bring_up_ss and bring_up_ff the duty loop took 496, 287 and 705 cycles (0.63, 0.37 and 0.90 µs), and MISSION came 631, 422 and 840 cycles (0.81, 0.54 and 1.08 µs) after the start, with a host that writes TAPS as soon as it reads the TAPS step.

### Tap writes in MISSION

The logic takes a TAPS write in MISSION and applies it on the next cycle, and you may write TAPS in MISSION while the link runs. Each tail unit of the driver is switched at its source, so its gate stays charged on the bias line while it is off, and a unit that turns on starts at its full current. Under PRBS7 the driver bench writes the main tap's major carry (main 15 to 16, beside pre 1 and post 9) and the move from the taps chosen at tt to those chosen at ss (1, 22, 9 to 2, 21, 9) at every corner. The lowest swing after either write, as a share of the settled swing of the same UI, and the time to settle within 2 % are in Results (transistors, from the CI run named there), and the FFE output driver page, Tap writes, gives each write on its own. These two writes are the ones checked. A write that turns many units on and none off was not run.

## Output

A 1 on D drives TXP above TXN. Bit 0 of D is sent first. Every lane run checks this, because the lane bench fails when the far end carries the sent bits inverted, and the channel model does not invert. In the driver, MAIN high pulls TXN low (FFE output driver).

The driver is a CML stage that sinks its tail current from a pad terminated with 50 Ω to VDD on each side. It is specified into a DC-coupled receiver with 50 Ω to VDD per side, as in the benches, and no other termination was run. The tail current divides between the two sides, so the common mode is VDD less 12.5 Ω times the tail current. The driver bench at tt with the lane's codes (pre 1, main 22, post 9) and PRBS7 gave 7.88 mA of tail current and 3.94 mA through the on-chip terminations, a common mode of 0.602 V (transistors, `signoff sim signoff/bastap.toml driver --corner tt --at wscale=1 --out build/d/driver` on revision 04eccd3). The lowest single-ended pad voltage in the same run was 0.492 V, in its cases of main 31 alone and of main 17 with post 15. The common mode's ripple under data is not measured by any kept bench.

The latency from D to the pad is the time from a word's launch at the D pins (the 50 % crossing of its bits) to the zero crossing of TXP − TXN that starts its first bit. The lane prints it as latency_ui, and the Results table below gives it at every corner. Add the logic's launch delay after WCK (same table) for the latency from the edge of WCK that launches the word.

## Reference clock

The reference clock of the lane and duty benches is the bench clock below, and the duty bench also runs it with a duty error. CKP and CKN swing from 0 to VDD per side, exactly complementary, at 12.5 GHz with a 50 % duty cycle, with 10 ps edges (20 to 80 %) and each through 50 Ω. It carries no jitter, and ngspice's devices add no noise in transient.

The nominal device tolerates a reference clock whose high time lies within 4 ps of half its period (a 55/45 clock). With threshold mismatch the clock's duty error and the device's own share the trim's range, so with a 55/45 clock a mismatched device can rail the trim, raise DCC.fail and keep more than 3 ps of odd/even mismatch. The duty bench runs the nominal device with the bench clock's high time 4 ps longer and 4 ps shorter, with the same 50 Ω sources and edges, through both locks of the duty loop and the PRBS run. In the sign-off run of the Results the duty loop trims both cases to well under the 3 ps of the duty row at tt, ss and ff with DCC.fail clear (rows with a 55/45 reference clock). The clock path passes an input duty error on to CKD with a gain of about 1.0 to 1.2, and the trim covers about ±12 ps about code 64 at every corner (Clock generator page), so a larger input error than ±4 ps is trimmed too until the trim's range runs out, but only ±4 ps on the nominal device is characterised.

The jitter that the slice accepts is not characterised. The bathtub estimate assumes 0.3 ps rms of random jitter from the reference clock, passed to the pad with the clock path's jitter gain of 1, beside the far-end noise that the model states, and no other jitter than the ISI and duty mismatch in the model's waveform. The clock path bench holds that gain: a CKP edge delayed by 2 ps moves the next two CKD edges by at most 0.2 ps at every corner and at ss with doubled wires (Results). A reference clock that adds more jitter at the pad leaves less width than the bathtub shows.

## Results

The tables in this section are written by scripts/results_tables.py (`make tables`) from a whole sign-off run, the CI run of `bash .ci/run` on a clean clone, and each names the run and its revision in its first line. Transistor figures come from the schematic netlists of the leaf cells with junction areas and no layout. Each lane run compares 128 bits of PRBS7, which proves no low error rate, and ngspice's devices are silent in transient, so the transistor eyes carry no noise. The run's own spec/table.md and its last line give the verdict on every row.

<!-- begin table results: generated by scripts/results_tables.py from the sign-off run of revision c217618 in build/signoff/bastap; do not edit -->
Generated by scripts/results_tables.py from the sign-off run of revision c217618 (build/signoff/bastap).

| Figure (limit) | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|
| PRBS7 errors through the channel (0) | 0 of 128 | 0 of 128 | 0 of 128 | transistors | lane |
| Far-end eye height at the best phase, chosen taps, at the logic's trim code (at least 35 mV at ss) | 89.0 mV | 86.7 mV | 86.4 mV | transistors | lane |
| Far-end eye width, chosen taps (at least 0.35 UI at ss) | 0.866 UI | 0.882 UI | 0.895 UI | transistors | lane |
| Energy from clock input to pad (at most 1.8 pJ/bit at tt) | 0.337 pJ/bit | 0.305 pJ/bit | 0.375 pJ/bit | transistors | lane |
| Output return loss to 6.25 GHz (at least 10 dB) | 13.4 dB | 12.3 dB | 14.1 dB | transistors | driver |
| Post-cursor de-emphasis range (at least 8 dB at ss) | 22.9 dB | 21.7 dB | 23.2 dB | transistors | driver |
| Odd/even UI mismatch after duty trim, worst of 16 seeds (at most 3 ps) | 0.74 ps | 1.13 ps | 0.39 ps | transistors with threshold mismatch | duty |
| Odd/even UI mismatch untrimmed, worst of 16 seeds (reported) | 4.95 ps | 6.86 ps | 4.21 ps | transistors with threshold mismatch | duty |
| Pulse width distortion at the pad after trim, worst of 16 seeds (reported) | 0.96 ps | 1.33 ps | 0.71 ps | transistors with threshold mismatch | duty |
| Odd/even UI mismatch after duty trim, \|mean\| + 3σ of 16 seeds, pre 2, main 21, post 9 (project row, at most 3 ps) | 1.30 ps | 1.73 ps | 0.82 ps | transistors with threshold mismatch | duty |
| Odd/even UI mismatch after duty trim with a 55/45 reference clock, high time 4 ps longer / shorter, nominal device (project rows, at most 3 ps) | 0.29 / 0.04 ps | 0.43 / 0.07 ps | 0.25 / 0.00 ps | transistors | duty |
| Fail flag with the 55/45 reference clock, high time 4 ps longer / shorter (project rows, 0) | 0 / 0 | 0 / 0 | 0 / 0 | transistors | duty |
| Lock codes of the nominal device, SWAP clear / set, and the applied code | 69 / 69, applied 69 | 70 / 70, applied 70 | 69 / 69, applied 69 | transistors | duty |
| Largest move of the next two CKD edges after one CKP edge delayed by 2 ps (project row, at most 0.2 ps) | 0.020 ps | 0.119 ps | 0.002 ps | transistors | clock_path |
| The same, every wire doubled (project row, at most 0.2 ps at ss) |  | 0.199 ps |  | transistors | clock_path |
| Duty gain from CKP to CKD, smallest / largest (project rows, 0.8 to 1.2) | 1.015 / 1.016 | 1.102 / 1.105 | 1.001 / 1.001 | transistors | clock_path |
| Lowest swing of a clock node within its half period, codes 0, 64 and 127 (project row, at least 95 % at ss) | 98.0 % | 97.5 % | 97.8 % | transistors | clock_path |
| Model eye height against the transistors, worst of three settings (at most 20 %) | 2.8 % | 1.7 % | 1.5 % | model and transistors | lane |
| Model eye height against the transistors, every wire doubled (project row, at most 20 % at ss) |  | 0.5 % |  | model and transistors | lane |
| Model far-end eye height at the best phase, chosen taps (at least 35 mV) | 87.0 mV | 86.1 mV | 87.4 mV | model | model |
| Bathtub width at 1e-12 (stretch, estimate) | 0.713 UI | 0.725 UI | 0.751 UI | model | model |
| Channel loss at 12.5 GHz between 50 Ω ports (13.5 to 14.5 dB) | 14.0 dB | 14.0 dB | 14.0 dB | model of the board | channel |
| DCC_UP sign errors at ±10 ps, SWAP clear and set (0) | 0 | 0 | 0 | transistors | detector |
| Logic bench failures, unreachable case included (0) | 0 of 71 cases |  |  | RTL in Icarus around the real-number duty path | logic |
| Unknown outputs after reset (0) | 0 |  |  | RTL in Icarus | logic |
| Violations after detailed routing (0) | 0 |  |  | routed logic | flow |
| Worst setup slack at the slow library corner, 5 % derate (at least 0) | 46.6 ps |  |  | routed logic, extracted wires | flow |
| Worst hold slack at the fast library corner, 5 % derate (at least 0) | 12.8 ps |  |  | routed logic, extracted wires | flow |
| Rank 0 setup / hold at the slice's pins (plan: at least 15 ps) | 403 / 237 ps | 212 / 426 ps | 504 / 136 ps | transistors | lane |
| Word launch after WCK in the lane, from the flow's clock-to-output | 220 ps | 410 ps | 119 ps | routed logic | lane |
| Latency from a word's launch at D to the start of its first bit at the pad (TXP − TXN crossing) | 29.50 UI | 24.21 UI | 32.39 UI | transistors | lane |
| Chosen taps (pre, main, post) | 2, 21, 9 | 2, 21, 9 | 1, 22, 9 | model | model, lane |
| Duty trim code that the logic found on the model, held on the lane's TRIM pins | 69 | 70 | 69 | model | model, lane |
| Driver swing, main 31 alone (reported) | 376 mVppd | 382 mVppd | 365 mVppd | transistors | driver |
| Lowest pad swing after a tap write under PRBS7, as a share of the settled swing, worse of two writes (project row, at least 90 %) | 96.9 % | 98.6 % | 95.1 % | transistors | driver |
| Settling after a tap write to within 2 % of the final swing, worse of two writes (reported) | 0.12 ns | 0.00 ns | 0.15 ns | transistors | driver |
| Lowest common source of the three taps under PRBS7 (project row, at least 0.2 V at ss) | 0.306 V | 0.260 V | 0.352 V | transistors | driver |
| Pad common-mode ripple under PRBS7, peak to peak (aim: at most 20 mVpp) | 24.1 mVpp | 13.6 mVpp | 31.4 mVpp | transistors | driver |
| PRBS7 errors behind the package, grid and on-die decoupling (project row, 0 at ss) |  | 0 of 128 |  | transistors | lane_supply |
| Far-end eye height / width behind the package and grid (project row, at least 35 mV at ss) |  | 87.3 mV / 0.863 UI |  | transistors | lane_supply |
| Die supply ripple, peak to peak, and its lowest value behind the package and grid |  | 20.2 mV, lowest 644.7 mV |  | transistors | lane_supply |
| VB / tail gate ripple under PRBS7, peak to peak (reported) | 0.53 / 1.38 mV | 0.47 / 1.04 mV | 0.70 / 1.89 mV | transistors | driver |
<!-- end table results -->

The bathtub assumes 0.3 ps rms random jitter and the far-end noise that the model prints (the driver's noise from a .noise run and 0.5 mV rms at the receiver), and no other jitter than the ISI and duty mismatch in the model's waveform. It is an estimate over the model's bits, not a measured error rate. The transistor lane holds TRIM at the trim code in the table, with SWAP clear, as the logic applies it in MISSION. Rank 0's margins are taken at the slice's pins with the word launched at the flow's clock-to-output, from flow/launch_delay.txt. The logic's and the flow's rows sit in the tt column, because the logic bench simulates the RTL and the flow takes the kit's own library corners.

### Logic

<!-- begin table logic: generated by scripts/results_tables.py from the sign-off run of revision c217618 in build/signoff/bastap; do not edit -->
Generated by scripts/results_tables.py from the sign-off run of revision c217618 (build/signoff/bastap).

| Figure | Value | Source | Bench |
|---|---|---|---|
| Word clock-to-output, earliest and latest bit, slow library | 266.9 to 579.6 ps | routed logic, extracted wires | flow |
| Word clock-to-output, earliest and latest bit, typical library | 183.0 to 389.6 ps | routed logic, extracted wires | flow |
| Word clock-to-output, earliest and latest bit, fast library | 135.4 to 285.1 ps | routed logic, extracted wires | flow |
| Launch delays that the flow gives the lane at tt / ss / ff | 220 / 410 / 119 ps | routed logic, extracted wires | flow |
| Logic power at 781.25 MHz, typical library, vectorless | 721 µW | routed logic, extracted wires | flow |
<!-- end table logic -->

The kit's slow library is characterised at 0.63 V and 100 °C and its fast one at 0.77 V and 25 °C, so neither is one of the slice's corners. The lane launches the word at the latest bit of the slow library at ss, the midpoint at the typical library at tt and the earliest bit of the fast library at ff, each less the word source's own 16 ps (Logic flow, Launch delays for the lane).

### FFE settings

The lane runs the model's chosen codes and two other settings, and compares each transistor eye height with the model's. Every eye height, on transistors and on the model, is read at the best sampling phase of its eye.

<!-- begin table settings: generated by scripts/results_tables.py from the sign-off run of revision c217618 in build/signoff/bastap; do not edit -->
Generated by scripts/results_tables.py from the sign-off run of revision c217618 (build/signoff/bastap).

| Setting | tt: codes, transistors / model | ss: codes, transistors / model | ff: codes, transistors / model |
|---|---|---|---|
| 1 (chosen) | 2, 21, 9: 89.0 / 87.0 mV | 2, 21, 9: 86.7 / 86.1 mV | 1, 22, 9: 86.4 / 87.4 mV |
| 2 | 0, 22, 10: 86.2 / 85.9 mV | 0, 22, 10: 84.5 / 85.1 mV | 0, 22, 10: 85.3 / 86.6 mV |
| 3 | 2, 20, 8: 83.9 / 81.6 mV | 2, 20, 8: 81.8 / 80.4 mV | 2, 20, 8: 82.3 / 81.1 mV |
<!-- end table settings -->

## Doubled wires

In the doubled-wire variant every wire load is doubled. The lane runs it at ss with the codes and the trim that the model finds with doubled wires, and the driver at every corner.

<!-- begin table wires: generated by scripts/results_tables.py from the sign-off run of revision c217618 in build/signoff/bastap; do not edit -->
Generated by scripts/results_tables.py from the sign-off run of revision c217618 (build/signoff/bastap).

| Figure (limit) | Corner | Wires at 1 | Wires doubled | Source | Bench |
|---|---|---|---|---|---|
| PRBS7 errors through the channel (0) | ss | 0 of 128 | 0 of 128 | transistors | lane |
| Far-end eye height at the best phase, chosen taps (at least 35 mV) | ss | 86.7 mV | 85.1 mV | transistors | lane |
| Far-end eye width, chosen taps (at least 0.35 UI) | ss | 0.882 UI | 0.899 UI | transistors | lane |
| Model eye height at the best phase, chosen taps | ss | 86.1 mV | 84.6 mV | model | lane |
| Model eye height against the transistors (at most 20 %) | ss | 1.7 % | 0.5 % | model and transistors | lane |
| Chosen taps (pre, main, post) | ss | 2, 21, 9 | 2, 21, 9 | model | lane |
| Duty trim code on the lane's TRIM pins | ss | 70 | 70 | model | lane |
| Rank 0 setup / hold at the slice's pins | ss | 212 / 426 ps | 195 / 441 ps | transistors | lane |
| Output return loss to 6.25 GHz (at least 10 dB) | tt | 13.4 dB | 12.9 dB | transistors | driver |
| Output return loss to 6.25 GHz (at least 10 dB) | ss | 12.3 dB | 11.9 dB | transistors | driver |
| Output return loss to 6.25 GHz (at least 10 dB) | ff | 14.1 dB | 13.6 dB | transistors | driver |
<!-- end table wires -->

The block testbenches (the rank 3 crossing, the trim range and step, ffe_delay's entry margins, the serializer's settle margins and the clock path) were run at wscale 1 and 2 by `make wires_runs`, and the Doubled wires page gives every figure with its run and revision, from transistors. What stays open there is listed in signoff/pending.

## Crossed corners

Each block's shortest testbench also runs at the crossings that the ranges allow: ss at -40 °C, ff at 0.665 V and 125 °C, and ss and ff with R and C moved against the process (`make corners`). The Crossed corners page gives every figure with its run and revision, from transistors, and names any block that stops working there.

## Power budget

The budget adds up the slice's supply power block by block at tt, each block on its own supply in its own testbench, and sets the sum beside the lane's energy per bit.

<!-- power budget: written by scripts/power_budget.py (make power) -->
| Block | Bench | Power (µW) | Energy (fJ/bit) | Share of the total |
|---|---|---|---|---|
| Clock buffer and duty trim (ckbuf, dcc_trim) | clkgen | 711.3 | 28.45 | 7.5 % |
| ck_delay | ffe_delay | 542.1 | 21.68 | 5.7 % |
| Divider (four div2_tspc) | clkgen | 117.3 | 4.69 | 1.2 % |
| Serializer (mux2_latch, mux2_tspc) | serializer | 157.2 | 6.29 | 1.7 % |
| Latches and selectors (seven latch_hr, four sel2) | ffe_delay | 635.1 | 25.40 | 6.7 % |
| Predrivers and tail DAC code inverters | driver | 980.0 | 39.20 | 10.4 % |
| Bias reference (IREF, 50 µA) | driver | 35.0 | 1.40 | 0.4 % |
| Tails, share through the on-chip 50 Ω termination | driver | 2772.6 | 110.90 | 29.3 % |
| Tails, share through the far-end 50 Ω termination | driver | 2772.6 | 110.90 | 29.3 % |
| Duty detector (duty_rc, strongarm) | detector | 4.8 | 0.19 | 0.1 % |
| Logic (bastap_logic) | OpenROAD power report | 721.3 | 28.85 | 7.6 % |
| Total | | 9449.3 | 377.97 | 100 % |

Every block but the logic is a transistor figure (schematic netlists of the leaf cells, no layout) from a block bench at tt, `signoff sim signoff/bastap.toml BENCH --corner tt --at wscale=1 --out build/power/BENCH` for BENCH in clkgen, detector, driver, ffe_delay, serializer. They ran on revision 47fdb62. Energy is power over 25 Gb/s. The logic's figure is the OpenROAD flow's power report, read from build/signoff/bastap/spec/flow/tt/command.log (the flow bench of the CI run of c217618, typical library, vectorless).

The blocks that the lane's energy counts (all but the logic) add up to 8728.0 µW, or 0.3491 pJ/bit, against the lane's energy_pj of 0.3374 pJ/bit in build/signoff/bastap/spec/lane/tt/command.log, a difference of +3.5 %.

The far-end termination carries 29.3 % of the total (31.8 % of what the lane counts), because the lane's energy includes the far-end receiver's supply. The split of the tail current is that of the driver bench, whose 50 Ω line ends at the pad, so in the lane the channel's resistance moves a little of it to the on-chip termination. The serializer bench carries its own 5-bit word codes, not PRBS7.

You can rerun the benches and the table with `make power LANE_RUN=FOLDER LOGIC_POWER=FILE`, or the table alone with `make power_table`.
<!-- end of power budget -->

## Plots

The plots are drawn by committed scripts: scripts/plot_channel.py from the channel model, and scripts/plot_datasheet.py (`make plots PLOTS_REVISION=REV`) from the lane and model folders of a sign-off run. Each eye, bathtub and training plot names the run folder, its revision and whether it comes from transistors or the model in its title. The images committed now were drawn from the CI run of revision df6e65b, the run of the tables above.

![Channel loss and pulse response](img/channel_loss.png)

![Far-end eye at tt, transistors](img/eye_tt.png)

![Far-end eye at ss, transistors](img/eye_ss.png)

![Far-end eye at ff, transistors](img/eye_ff.png)

![Bathtub estimate from the model at tt, ss and ff](img/bathtub.png)

![Training trace at tt from the model: trim code through bring-up, and the tap search](img/training_tt.png)

## Open items

Every row of the specification and every row of the project's own was met at every corner in the last CI run (Results). signoff/pending lists what is not met yet and what is not built yet. The return loss misses its 14 dB aim, the pad's common-mode ripple under PRBS7 misses its aim of 20 mVpp at tt and ff, and the duty bench can cost more than its aim of 60 CPU s a seed. TAPS may be written in MISSION (Tap writes in MISSION). The lane has run at ss behind a stated package, grid and on-die decoupling, whose rows are in Results and whose model and cost against an ideal supply are on the Lane bench page (Supply network). Your package and grid must keep the slice's supply within that model's ripple, or be run in its place. The reference clock's jitter tolerance is not characterised, and its duty tolerance of ±4 ps holds for the nominal device only (Reference clock).
