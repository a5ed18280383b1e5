# Channel

The channel is the project's own model of a 100 Ω coupled differential board stripline, about 180 mm long on an FR-4 class laminate (εr about 3.8, tan δ about 0.022). No compliance with any standard is claimed. Each side is a 50 Ω line to ground made of an RLGC ladder, which carries all of the loss, and a lossless T line, which carries most of the delay. The two lines are not coupled, so the odd and even mode impedances are both 50 Ω. The differential path is therefore exact for this line, but the common mode of a real coupled pair, whose even mode impedance is above 50 Ω, is not modelled. The channel is a board, so rscale and cscale never apply to it.

```
.subckt channel INP INN OUTP OUTN
```

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | Near end, from the driver pad |
| OUTP, OUTN | out | Far end, to the receiver |

Ground is node 0 inside the subcircuit. You can find the model in spice/channel.sp.

The subcircuit takes a parameter length (1 by default), the line as a multiple of the 14 dB line. It scales every series and shunt element and the T line's delay together, so the delay grows in proportion and the loss in dB about in proportion. The model and the lane bench set it from BASTAP_CHANNEL_LENGTH. The ladder keeps its 48 sections at every length, so a section of the line 1.25 times as long holds 3.9 ps, which lies between the 32-section and 48-section rows under Section count. The section count was not checked again at that length.

| Figure | 14 dB line | Line 1.25 times as long |
|---|---|---|
| loss_db (12.5 GHz, between 50 Ω ports) | 14.00 dB | 17.58 dB |
| loss_6g25_db | 7.83 dB | 9.80 dB |
| delay_ns (6.25 GHz) | 1.201 ns | 1.501 ns |
| loss_receiver_db (12.5 GHz, with 150 fF a side) | 14.35 dB | 17.91 dB |

These figures come from the channel model in ngspice. The longer line's column comes from the channel bench's deck with `length=1.25` on its channel instance, run with plain ngspice by `make lane_long_line` on revision ac73ed9 (build/lane_long_line/channel.log).

## Model

Each line is one half of the ladder (24 sections), the T line (50 Ω, 1.05 ns, rel=10) and the other half. The ladder holds only 150 ps of delay, so 48 sections of 3.1 ps are enough for 12.5 GHz and beyond. A section contains one 48th of the series impedance and of the shunt admittance below, and each half is closed by half a series section at both ends.

| Element | Value per line | Purpose |
|---|---|---|
| R1 | 2.184 Ω | DC resistance |
| L1 | 7.5 nH | Inductance of the 150 ps ladder at 50 Ω |
| R2 ‖ L2 | 13.1 Ω ‖ 13.9 nH (corner 0.15 GHz) | Skin effect |
| R3 ‖ L3 | 6.637 Ω ‖ 1.056 nH (1.0 GHz) | Skin effect |
| R4 ‖ L4 | 44.95 Ω ‖ 1.101 nH (6.5 GHz) | Skin effect |
| R5 ‖ L5 | 91.18 Ω ‖ 0.3455 nH (42 GHz) | Skin effect |
| C1 | 1.717 pF | Shunt capacitance above the dielectric branches |
| RD1 + CD1 to RD5 + CD5 | 0.69 to 0.71 pF each, corners 0.022, 0.22, 2.2, 22 and 220 GHz | Dielectric loss |
| T1 | 50 Ω, 1.05 ns | Remaining delay |

The series stages are in series with R1 and L1, and their resistance grows about as the square root of frequency from 0.15 to 42 GHz. Their values were fitted to that shape and then scaled together to set the loss at 12.5 GHz. The series stages and the dielectric conductances were last scaled together by 1.092, which moved the loss between 50 Ω ports from 13.65 dB to 14.00 dB. The dielectric branches are sized for the capacitance of the whole 1.2 ns line (24 pF) and hold the loss tangent at 0.022 within 6 % from 0.1 to 40 GHz. Before that scaling the dielectric gave about 8.2 dB of the loss at 12.5 GHz and the conductor the rest, and both parts grew by the same factor. Because the ladder is compressed to 150 ps, its loss per unit delay is eight times that of the board, so its impedance departs from 50 Ω by a few percent at high frequency. The T line therefore sits between the two halves, where a reflection must pass through loss on its way back.

## Results

The figures below come from the channel model in ngspice, not from transistors. They are the same at every corner because nothing in the model or the bench scales with the corner. They were made by `signoff sim signoff/bastap.toml channel --corner tt`.

| Figure | Value |
|---|---|
| loss_db (12.5 GHz, line between 50 Ω ports) | 13.998 dB |
| loss_6g25_db | 7.83 dB |
| loss_25g_db | 26.02 dB |
| delay_ns (group delay at 6.25 GHz) | 1.201 ns |
| loss_receiver_db (12.5 GHz, with the receiver's 150 fF a side) | 14.35 dB |
| loss_6g25_receiver_db | 7.93 dB |

The bench drives the channel from 50 Ω a side and terminates it with 50 Ω to VDD a side. The loss is -20 log10 |S21dd|, where S21dd is twice the far-end differential voltage over the source voltage. The specification's 14 dB at 12.5 GHz is the line's own loss, so loss_db is taken between the 50 Ω ports, and the specification's row holds it between 13.5 and 14.5 dB. A second sweep adds the bench receiver's 150 fF a side, which the lane carries separately, and reports loss_receiver_db. You can run the bench with:

```
signoff sim signoff/bastap.toml channel --corner tt
```

tests/test_decks.py runs the bench with a matched 10 dB T attenuator a side in place of the channel (tests/cases/channel_attenuator.sp), and loss_db must read 10.000 dB to 0.005 dB.

### Section count

Before the last scaling, the loss was checked against the number of sections with copies of the model that differ only in the section count, run directly in ngspice with the bench's terminations. These copies are not kept.

| Sections | Loss at 6.25 GHz | Loss at 12.5 GHz | Loss at 25 GHz |
|---|---|---|---|
| 16 | 7.72 dB | 14.90 dB | 35.48 dB |
| 24 | 7.64 dB | 14.31 dB | 28.90 dB |
| 32 | 7.61 dB | 14.12 dB | 27.41 dB |
| 48 (used) | 7.59 dB | 13.99 dB | 26.51 dB |
| 64 | 7.59 dB | 13.95 dB | 26.23 dB |
| 96 | 7.58 dB | 13.92 dB | 26.03 dB |
| 192 | 7.58 dB | 13.90 dB | 25.91 dB |

With 48 sections the loss is within 0.1 dB of the 192-section result up to 12.5 GHz and within 0.6 dB at 25 GHz.

### Simulation cost

A 13 ns transient of the channel alone with the bench's terminations, at a maximum step of 1 ps, takes 11.1 CPU seconds. The channel has about 1,080 nodes, and the run solves 1,599 equations, of which 500 are inductor currents. This is a few percent of a transistor lane run.

## Pulse check

benches/channel_check.py checks the model against itself in two views. It sweeps S21dd from 0 to 100 GHz in 50 MHz steps and takes the far-end pulse from an inverse FFT of S21dd times the spectrum of the source pulse. It then simulates the same pulse in a transient with the same terminations and compares the two. The source pulse is 0.2 V differential (open circuit), 40 ps wide at half height, with 4 ps edges. The check exits non-zero on any disagreement beyond the tolerances below, or when ngspice or its output is missing or garbled.

| Figure | FFT | Transient | Tolerance |
|---|---|---|---|
| Peak | 43.090 mV | 43.089 mV | 1 % |
| Peak time | 1.33304 ns | 1.33308 ns | 0.25 ps |
| RMS difference over the pulse | 0.011 % of the peak | | 1 % |

These figures come from `.venv/bin/python benches/channel_check.py build/lane/channel_check` on the retuned line, which loads the far end with 50 Ω and 150 fF a side and prints loss_receiver_db = 14.347 dB.

Both views solve the same linear network, so only integration error and the end of the sweep separate them. The tolerances leave room for a coarser step and still catch a factor of 2, a swapped sign or a shift of one 0.5 ps sample. You can run the check with:

```
.venv/bin/python benches/channel_check.py [RUN_FOLDER]
```

It writes its decks, logs and waveforms into RUN_FOLDER (build/channel_check/ by default). tests/test_channel_check.py tests the FFT and the comparison on an ideal delay and a single pole, whose pulses are known exactly, and runs the check on the real channel.

![Channel loss and pulse](img/channel_loss.png)

The plot is made by scripts/plot_channel.py from the check's run above (`.venv/bin/python scripts/plot_channel.py build/lane/channel_check`), so its loss includes the receiver's 150 fF.
