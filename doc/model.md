# Real-number model

The model is a SystemVerilog testbench with real-valued signals that wraps the real logic (rtl/bastap_logic.sv) and the real-number duty path (model/duty_path.sv). It serializes the logic's words at 25 Gb/s, drives three tap lines one UI apart, and forms the far-end differential voltage by superposing each tap's pulse response, scaled by the tail current of its code. Bring-up runs in the model as it runs on the chip: the sequencer steps through its states and the duty loop locks against the duty path. A search over every tap setting then picks the one with the largest far-end eye, and the model writes it through the TAPS register and measures the eye again with the codes that the logic applies.

Every parameter comes from transistor simulations of the blocks at the same corner, made by benches/model_bench.py just before the model runs. The model itself runs in Verilator, built once by make into build/model/bastap_model, and reads its parameters from a file at run time.

| File | Contents |
|---|---|
| model/bastap_model.sv | Top level: clock, logic, duty path, bring-up, search, register write, live run, checks |
| model/bastap_model_pkg.sv | Parameter file reader, step responses, superposition, eye measurement |
| model/serializer_model.sv | 32:1 serialization, bit 0 first, and the three tap lines with the UI mismatch |
| model/ffe_channel.sv | Driver and channel: the real far-end voltage, recomputed every picosecond |
| model/duty_path.sv | Duty path: UI mismatch against trim code, replica skew, detector offset and decision |
| benches/model_bench.py | Block simulations, parameter file, model run, eye check and bathtub |
| mk/model.mk | Verilator build of the model |

## Far-end voltage

Each tap line carries a symbol x = ±1 in every slot m, which starts at

    t_m = m·T + (Δ/2 if m is odd)

where T is 40 ps and Δ is the UI mismatch (even UI minus odd UI) that the duty path gives at the trim code the loop found. In slot m the pre line carries bit m+1, the main line bit m and the post line bit m−1.

The far end is a sum over taps and edges:

    v(t) = Σ_tap I_tap(code) · Σ_m (x_tap,m − x_tap,m−1) · s_tap(t − t_m)

where s_tap is the step response of the tap per ampere of tail current. It is built from the pulse response h_tap, which is the far-end response to one UI of +1 on the tap line, per ampere:

    s_tap(t) = Σ_k≥0 h_tap(t − k·T)

The pulse responses are held on a 1 ps grid (40 points a UI) for 79 UIs, and s is interpolated linearly between grid points because an odd slot can start between them. Past the end of the record, s repeats its last UI. The pre and post pairs are cross-wired in the driver, so their pulse responses are negative and no sign is added in the model.

The superposition holds because the load (pad, lead, channel and far end) is linear, and the CML pairs switch their whole tail current, so the driver acts as a switched current into that load. The pulse is still taken from the transistors, so the pairs' switching edges, the predriver delay and the drain capacitance on the pad are in it.

## Eye and bathtub

The far end is sampled at 40 phases a UI, centred on the eye. The centre is found once at the logic's reset codes and again at the chosen codes, as the phase of the largest inner height within a UI either side of the main cursor. The eye is measured over 304 bits of PRBS7 from the logic (at least 127 are required, and both ones and zeros).

| Figure | Definition |
|---|---|
| eye_height_mv | Inner eye height at the best phase: the lowest sample of a 1 minus the highest sample of a 0 |
| eye_width_ui | Distance between the phases where the inner height crosses zero either side of the best phase, interpolated linearly |
| bathtub_width_ui | Width of the phases where the estimated bit error rate is below 1e-12, interpolated on the logarithm of the rate |
| dj_ui | Deterministic closure of the eye width, 1 − eye_width_ui (ISI and duty) |
| rj_ps, noise_mv | Random jitter and total noise that the bathtub assumes |

The bathtub is an estimate. Each sample is taken as Gaussian about its noiseless value, with

    σ² = σ_v² + (dv/dt)² · σ_rj²

where dv/dt is the local slope of the far end. The rate at a phase is the mean over the bits of Q(margin/σ), with the margin measured from 0 V. The noise σ_v is the driver's far-end noise from a .noise run of the driver into its load, added in power to 0.5 mV rms at the receiver. The random jitter σ_rj is 0.3 ps rms. ngspice's devices are silent in transient, so no noise is in the waveform itself.

## Parameters

benches/model_bench.py runs five short decks at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in the model's own run folder. Each tap input is driven like a selector drives it: a rail-to-rail source with 10 ps edges through 50 Ω into an output stage sized as in sel2 (8-fin inverters with 2-fin cross-coupled inverters), with a 10 µm tap line (2 fF·wscale). The pad has its 30 µm lead (6 fF·wscale a side), then the channel of spice/channel.sp and the far end (50 Ω to a separate supply and 150 fF a side). Every run starts from its operating point, so the bias is settled.

| Parameter | Deck | Method |
|---|---|---|
| Tail current per code, each tap | current_pre.sp, current_main.sp, current_post.sp | One dc sweep a tap over its codes, the other two taps at code 0. The current is the supply current of the driver and the far end, less the current at code 0. A sweep that fails is run again downwards, then with looser absolute tolerances (abstol 0.1 nA, vntol 10 µV), and the bench fails when all four fail. |
| Far-end noise | noise.sp | .noise of the differential far end, its output noise integrated from 1 MHz to 100 GHz, at the reset codes with the taps static |
| Pulse at the pad | pulse.sp | One transient with a one-UI pulse on each tap in turn, 1 ns apart, at the reset codes (pre 2, main 20, post 8) |
| Pulse at the far end | far.sp | The same channel, driven at its input by each pad pulse, into the far end |
| Duty path | duty.sp | One transient of clkgen, ffe_delay with its replica, and duty_detector, with the trim held at codes 0, 64 and 127, see below |

The far end of a linear channel with a fixed far-end load is a linear function of its input voltage, so the far-end pulse is computed from the pad pulse in a second, passive deck. The pad pulse is still taken with the whole channel and far end attached, so the driver sees the lane's own load. The only part left out is the reflection that returns to the pad after about 2.4 ns, which is past the 1 ns window of each pad pulse. This was checked once at tt against a 3 ns transient of the driver with the whole channel, in which the two far-end pulses agreed within 0.16 mV on a 111 mV peak. The check deck is not kept in the project. The pad pulse must have settled to 1 % of its peak at the end of its window, or the bench fails.

Each pulse is divided by two (the tap moved from −1 to +1 and back) and by the tail current of its reference code, so the model scales it by the current of any code. The tail current per unit falls as the code rises, because the tail node drops with the current:

| Corner | Main, one unit at code 1 (mA) | Main, per unit at code 31 (mA) | Fall (%) | Full codes, pre / main / post (mA) |
|---|---|---|---|---|
| tt | 0.2611 | 0.2496 | 4.4 | 1.756 / 7.737 / 3.755 |
| ss | 0.2530 | 0.2390 | 5.5 | 1.686 / 7.408 / 3.602 |
| ff | 0.2659 | 0.2555 | 3.9 | 1.796 / 7.920 / 3.841 |

These come from the model bench runs listed under Results (the current decks, transistors).

### Duty path

The duty path is linear in the trim code. Its parameters come from one transient (duty.sp) of clkgen, ffe_delay with its replica selector, and duty_detector, with the loads of the dcc_range bench, started from zero under the bench clock. The trim is held at codes 0, 64 and 127 for eight CK periods each, and the mismatch (high time minus low time) is the mean of the two CK periods before the end of each hold.

| Parameter | Definition |
|---|---|
| trim_step_ps | (mismatch at code 127 − mismatch at code 0)/127, at CKD |
| mismatch_code64_ps | Mismatch at CKD at the nominal code 64 |
| replica_skew_ps | Mismatch of the replica output DY less that of CKD, at code 64 |

The detector offset is 0, because the run carries no device mismatch, and the trim's departure from a straight line between the three codes is not modelled. The loop then locks within a code or two of zero mismatch, so the duty path moves the eye far less than the other terms.

## Search and register write

After bring-up, the model records twelve words of PRBS7 from the logic (and one more whose bits only reach the last eye bits through the precursors), takes the unit far end of each tap at every sample, and evaluates every setting with pre 0 to 7, main 0 to 31 and post 0 to 15 whose units add up to 32 at most (2815 settings). The setting with the largest inner eye height wins, and the first one found wins a tie. The model writes it to TAPS, checks that STATUS.tap_error stays clear and that the logic applies the codes, and then runs the far end live: the serializer drives the tap lines, ffe_channel recomputes the far-end voltage every picosecond with the codes that the logic applies, and the samples are taken from that signal. The live samples must agree with the superposition on the same bits to within 50 µV, or the model stops.

Any list of settings passed to run_model is judged on the same record, and its eyes are returned in eye_mv.

## Checks

The model stops with an error when:

- the parameter file is missing, garbled, incomplete or inconsistent (an unknown line, a short pulse, a current table that does not rise with the code, a pulse step other than 1 ps),
- bring-up does not reach MISSION within 40000 WCK cycles,
- the logic applies tap codes over 32 units, or its trim or swap is unknown after reset,
- the trim ends at a rail without the fail flag,
- the logic refuses the chosen taps or does not apply them,
- an eye has fewer than 127 bits or lacks ones or zeros,
- the live far end departs from the superposition.

benches/model_bench.py fails when a deck fails (it reads each log, because ngspice can exit 0 after an aborted run), when an output file is short or garbled, when the model exits non-zero or prints a line it cannot parse, and when its own eye measurement on the model's samples differs from the model's.

## Results

All figures below come from the model, with its parameters from transistor block simulations (schematic netlists of the leaf cells). Each run is `signoff sim signoff/bastap.toml model --corner CORNER --out build/model/CORNER`, which runs `benches/lane.py --model`.

| Figure | tt | ss | ff |
|---|---|---|---|
| Chosen codes (pre / main / post) | 1 / 22 / 9 | 1 / 22 / 9 | 1 / 22 / 9 |
| eye_height_mv (at least 35) | 93.5 | 91.6 | 91.1 |
| eye_width_ui | 0.885 | 0.879 | 0.891 |
| bathtub_width_ui at 1e-12 (estimate) | 0.777 | 0.770 | 0.783 |
| noise_mv (driver 0.325 / 0.361 / 0.288 mV with 0.5 mV at the receiver) | 0.596 | 0.617 | 0.577 |
| trim_step_ps | 0.199 | 0.318 | 0.138 |
| mismatch_code64_ps | −2.22 | −1.90 | −1.98 |
| replica_skew_ps | −1.24 | −5.03 | 0.09 |
| Trim code and UI mismatch after both locks | 75, −0.037 ps | 70, +0.009 ps | 78, −0.058 ps |
| Bits in the eye | 304 | 304 | 304 |

The bathtub assumes 0.3 ps rms random jitter and the noise in the table, and no other jitter than the ISI and duty mismatch in the waveform. It is an estimate over 304 bits, not a measured error rate.

## Agreement with the transistor lane

The lane bench (`signoff sim signoff/bastap.toml lane --corner CORNER`) runs the model first, then the transistor lane at the chosen codes and at two other settings, and prints model_error_pct, the worst difference in eye height relative to the transistors. The specification allows 20 %. Over 128 bits of the transistor lane it gave:

| Corner | Setting (pre / main / post) | Model (mV) | Transistor lane (mV) | Difference |
|---|---|---|---|---|
| tt | 1 / 22 / 9, chosen | 93.5 | 91.2 | +2.5 % |
| tt | 0 / 22 / 10 | 92.5 | 88.9 | +4.1 % |
| tt | 2 / 20 / 8 | 87.4 | 86.5 | +1.0 % |
| ss | 1 / 22 / 9, chosen | 91.6 | 87.4 | +4.7 % |
| ss | 0 / 22 / 10 | 89.9 | 87.4 | +2.9 % |
| ss | 2 / 20 / 8 | 86.0 | 82.3 | +4.5 % |
| ff | 1 / 22 / 9, chosen | 91.1 | 89.2 | +2.1 % |
| ff | 0 / 22 / 10 | 90.6 | 87.4 | +3.6 % |
| ff | 2 / 20 / 8 | 84.9 | 84.6 | +0.3 % |

model_error_pct was 4.07 % at tt, 4.71 % at ss and 3.60 % at ff.

The model reads slightly high at every setting, which fits its ideal tap alignment (the taps are not driven through ffe_delay here).

## Planted fault

tests/faults/model_post_tap_adds.patch wires the post pair of spice/ffe_driver.sp in the same sense as the main pair, so the post tap adds to the cursor. The model bench then measures a post pulse of the main pulse's sign, the search drops the post tap, and the eye closes to 32.4, 31.3 and 30.9 mV at tt, ss and ff (pre 4 main 28, pre 3 main 29 and pre 4 main 28, post 0), under the 35 mV of model_eye_height. These figures come from run_model on a copy of the project with the patch applied, outside signoff, with the corners' header and netlist from the runs under Results.

## CPU time

| Corner | Block decks (CPU s) | Model (CPU s) | Whole bench (CPU s) |
|---|---|---|---|
| tt | 95 (current 48, noise 1, pulse 13, far end 5, duty 28) | 6.3 | 104 |
| ss | 76 (current 28, noise 1, pulse 14, far end 6, duty 27) | 6.2 | 85 |
| ff | 88 (current 50, noise 1, pulse 9, far end 5, duty 23) | 6.0 | 97 |

The tail current sweeps (28 to 50 CPU s) and the duty run (23 to 28 CPU s) take most of the block time. The sweeps are slow because ngspice falls back to gmin stepping at most codes, and a sweep that has to be repeated adds up to a minute. The model is built once by make (about 45 CPU s) and never inside a bench.

## Running the model

Build it with `make model` (also part of `make all`), then run one corner:

```
signoff sim signoff/bastap.toml model --corner tt --out build/model/tt
```

The run folder (build/model/tt/spec/model/tt/model) keeps the decks, their logs, the parameter file (model.parameters), the model's log and its far-end samples (samples.txt, one bit a line: the bit, then 40 samples in volts).

## Limits

- The taps are driven directly, not through ffe_delay, so the model has no tap skew between the selectors and no data-dependent selector jitter.
- The pulse is taken at the reset codes and scaled by current, so a change of the pulse shape with the code is not modelled.
- The bias line's slow response to a pulse (about 0.2 mV at the pad after 1 ns) is kept only within the 1 ns window.
- The duty path is a straight line through three codes, with no detector offset.
