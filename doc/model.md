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
| mk/model.mk | Verilator build of the model, and the tap search on a longer line (make model_long_line) |

## Far-end voltage

Each tap line carries a symbol x = ±1 in every slot m, which starts at

    t_m = m·T + (Δ/2 if m is odd)

where T is 40 ps and Δ is the UI mismatch (even UI minus odd UI) that the duty path gives at the trim code the loop found. In slot m the pre line carries bit m+1, the main line bit m and the post line bit m−1.

A record starts with slot 0 of a word, and each line is taken to have held its symbol of slot 0 since long before, so the post line holds the bit sent before the record there, as the live post line does. An edge in slot 1 therefore never counts as ending a run of one UI.

The far end is a sum over taps and edges:

    v(t) = Σ_tap I_tap(code) · Σ_m (x_tap,m − x_tap,m−1) · s_tap(t − t_m − ε_tap,m)

where s_tap is the step response of the tap per ampere of tail current. It is built from the run response r_tap, which is the far-end response to a run of R = 8 UI of +1 on the tap line, per ampere. A run is a step less the same step R UI later, so:

    s_tap(t) = Σ_k≥0 r_tap(t − k·R·T)

The edge shift ε_tap,m is the lone shift of the tap when the edge in slot m ends a run of one UI on that line, and 0 otherwise. A lone bit does not settle on the tap line, so the edge that ends it crosses early and the predriver passes that crossing on at full swing (see Tap pulses). An early edge acts before its line toggles in the live far end, which does no harm because nothing reaches the far end within the line's delay of about 1.2 ns (see Tap pulses for why the far-end runs start from zero).

The run responses are held on a 1 ps grid (40 points a UI) for as many UIs as the pulse record needs (see Pulse record), and s is interpolated linearly between grid points because an odd slot or a moved edge can start between them. Past the end of the record, s repeats its last UI. The pre and post pairs are cross-wired in the driver, so their responses are negative and no sign is added in the model.

The superposition holds because the load (pad, lead, channel and far end) is linear, and the CML pairs switch their whole tail current, so the driver acts as a switched current into that load. The runs are still taken from the transistors behind the real tap selector, so the selector's output edges and tap wire, the pairs' switching edges, the predriver delay and the drain capacitance on the pad are in them. What the superposition leaves out is any dependence of an edge on the bits before it other than the lone shift.

## Eye and bathtub

The far end is sampled at 40 phases a UI, centred on the best phase, the phase of the largest inner height. That phase is found once at the logic's reset codes and again at the chosen codes, within a UI either side of the main cursor. Every eye height is then read at the best phase of its own setting among the 40 sampled phases, so an eye edge that falls outside them is taken at the first or last phase, and the width cannot exceed 39/40 UI. The eye is measured over the bits of PRBS7 from the logic whose samples see the whole pulse record and whose later bits, as far as the main cursor's delay reaches, are still in the model's 416-bit record. That leaves 412 bits less the record and the main cursor's delay, each in whole UI (232 to 241 bits on the 14 dB line). At least 127 are required, and both ones and zeros.

| Figure | Definition |
|---|---|
| eye_height_mv | Inner eye height at the best phase: the lowest sample of a 1 minus the highest sample of a 0 |
| eye_width_ui | Distance between the phases where the inner height crosses zero either side of the best phase, interpolated linearly |
| bathtub_width_ui | Width of the phases where the estimated bit error rate is below 1e-12, interpolated on the logarithm of the rate |
| dj_ui | Deterministic closure of the eye width, 1 − eye_width_ui (ISI and duty) |
| rj_ps, noise_mv | Random jitter and total noise that the bathtub assumes |
| jitter_gain | Jitter gain of the clock path from CKP to the pad that the bathtub assumes |

The bathtub is an estimate. Each sample is taken as Gaussian about its noiseless value, with

    σ² = σ_v² + (dv/dt)² · σ_rj²

where dv/dt is the local slope of the far end. The rate at a phase is the mean over the bits of Q(margin/σ), with the margin measured from 0 V. The noise σ_v is the driver's far-end noise from a .noise run of the driver into its load, added in power to 0.5 mV rms at the receiver. The random jitter σ_rj is the reference clock's 0.3 ps rms at CKP times the clock path's jitter gain, which the bathtub takes as 1. The clock path bench holds that assumption: a CKP edge delayed by 2 ps moves the next two CKD edges by at most 0.2 ps (the project's rows clock_edge_memory and clock_edge_memory_wires_doubled, Clock generator page), so an edge's displacement reaches the pad once and does not grow over the following UIs. ngspice's devices are silent in transient, so no noise is in the waveform itself.

## Parameters

benches/model_bench.py runs its block decks at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in the model's own run folder. The pad has its 30 µm lead (6 fF·wscale a side), then the channel of spice/channel.sp and the far end (50 Ω to a separate supply and 150 fF a side), of which the pulse runs keep the part that can reach the pad within the run (see Tap pulses). Each tap line carries its 10 µm wire (2 fF·wscale a side), as in spice/bastap.sp. Every run but the duty path starts from its operating point, so the bias is settled. The duty path starts from zero, because the dividers' loops defeat the operating point.

| Parameter | Deck | Method |
|---|---|---|
| Tail current per code, each tap | current_pre.sp, current_main.sp, current_post.sp | One dc sweep a tap that walks its codes in Gray order, the other two taps at code 0, see below. The current is the supply current of the driver and the far end, less the current at code 0. A sweep that fails is run again downwards, both with reltol 1e-4, then both ways with looser absolute tolerances (abstol 0.1 nA, vntol 10 µV) and the default reltol, and the bench fails when all four fail. |
| Far-end noise | noise.sp | .noise of the differential far end, its output noise integrated from 1 MHz to 100 GHz, at the reset codes with the taps static |
| Run at the pad, lone shift | pulse_TAP_SLOT.sp, six runs | One transient for each tap from each of its two slots, at the reset codes (pre 2, main 20, post 8), behind the real selector: a run of 8 UI, and after its pad record a lone bit, see below |
| Pad admittance | admittance.sp | .ac of the driver at the reset codes without the line, at 6.25 GHz, read as a conductance and a capacitance a side |
| Run at the far end | far.sp | One line of the same channel a tap, driven at its input by the Norton equivalent of the pad run, into the far end, for 10.48 ns |
| Duty path | duty.sp | Seven transients of clkgen, ffe_delay with its replica, and duty_detector, one for each trim code and SWAP value and one with duty_rc out of balance, see below |

In the current and noise decks each tap line is driven by its own sel2, held static with its B input selected. With the A input selected, the main tap's current sweep at tt failed its first attempt at code 1 (trouble at node iref) and cost a second sweep.

A dc sweep that steps the binary code switches whole tail segments at once, and ngspice then falls back to gmin stepping at every code, about 1.2 CPU s a point. The current sweep therefore walks the codes in Gray order, in which one bit changes from a code to the next, and moves that bit over twelve points: in one point to 35 % of VDD, in ten points of about 20 mV to 65 %, where the tail unit's inverter switches, and in one point to the rail. Each code is read where the walk lands on it. The decoder holds its level between sweep points, because a slope in the swept voltage makes ngspice take its first iterate along the wrong segment of the ramp. The walk falls back to gmin stepping once or twice a corner. A point that Newton reaches from its neighbour converges less tightly than one found by gmin stepping, which left the table up to 0.04 % off at ss with the default reltol, hence reltol 1e-4 (see the failure note Tail current sweep in gmin stepping at every code).

### Tap pulses

Each tap is pulsed behind the real tap source, a sel2 on CKD and CKBD from a real ck_delay, with its A and B inputs driven by two latch_hr cells as in ffe_delay: the A latch is open while CKD is low and the B latch while it is high. The clock wire carries the same eleven cells as in ffe_delay (the three tap selectors, the duty replica, six tap latches and a seventh latch that idles) and the stage's own wires (3.2 fF·wscale on CKD and CKBD, 0.8 fF·wscale on every latch output). CK and CKB come from the bench, from 0 to VDD with 10 ps edges (20 to 80 %) through 100 Ω and the 20 µm spine (4 fF·wscale), as in the ffe_delay bench. The ffe_delay page gives the CK to CKD delay at each corner. The tap sources run on their own supply, so the current decks read the driver alone.

A run loads the latch of its first slot with a 1 for four CK periods, 50 ps after the CK edge of that slot and through 100 Ω with 10 ps edges, and the latch of the other slot likewise half a CK period later, while every other latch holds 0. The tap line then carries a run of 8 UI of +1 that starts in the slot that CKD high selects (A) or in the one that CKD low selects (B), and the other two taps stay low at their reference codes. The latches are loaded after one CK period of the bench clock, since the run starts from its operating point (four periods moved the pad record by less than 5 ppm of its peak). The pad run is recorded for 1 ns from the zero crossing of the rising tap line, less its mean over the 60 ps before it, and must have settled to 1 % of its peak by the end, or the bench fails. The bench fails when a tap line does not make exactly one pulse from low, of 7.5 to 8.5 UI, or when a pad run moves the pad by less than 1 mV.

The model's run of a tap is the mean of its runs from A and B, which hold four slots of each kind, so the duty error of CKD (which the bench clock leaves untrimmed) cancels. The trimmed duty error enters the model through the slot times instead. The tap line settles within the run, so the run is a whole step less the same step 8 UI later. A lone bit is not, and the model cannot take its step from one. With doubled wires at ss a lone bit reaches only 0.77 to 0.81 of the line's swing, and the predriver restores the swing but passes on the early crossing of the edge that ends it.

The lone shift is measured in the same transient. Fourteen CK periods after the run, when its pad record has ended, the latch of its first slot takes a 1 for one CK period and makes a lone bit on the tap line, and the bench cuts the transient where that latch input starts to rise. The pad has not settled by then (the main run still holds 0.7 % of its peak 1 ns after the rise, falling with a time constant of about 1 ns), so a tap's two runs cannot share a transient, but the predriver output, at which the lone bit is read, has. Its width at the zero crossings of the predriver output (GATE_TAPP − GATE_TAPN), less one UI, minus the width of the run at the same output less 8 UI, each the mean of slots A and B, is the tap's lone shift. The bench fails when a predriver output does not make exactly one pulse of the expected width, when a slot is missing, or when a shift is beyond a quarter UI, and the model stops when a tap lacks its shift or the shift is beyond a quarter UI. The bench prints the widths:

| Corner | Lone bit at the predriver output in slots A and B, pre / main / post (ps) | Lone shift, pre / main / post (ps) |
|---|---|---|
| tt | 39.82 and 39.97 / 39.82 and 39.98 / 39.82 and 39.99 | −0.11 / −0.12 / −0.12 |
| ss | 39.06 and 39.22 / 39.02 and 39.19 / 39.08 and 39.24 | −0.94 / −1.01 / −0.95 |
| ff | 39.86 and 40.03 / 39.86 and 40.01 / 39.87 and 40.03 | −0.04 / −0.05 / −0.04 |
| ss, wires doubled | 35.25 and 35.47 / 35.59 and 35.79 / 35.52 and 35.73 | −4.82 / −4.50 / −4.58 |

The runs of 8 UI measure 319.97 to 320.14 ps at the tap lines, and their widths at the predriver outputs differ from 8 UI by 0.2 ps at most, so nearly all of the shift is the lone bit's own. A pulse run stops 100 ps after the lone bit and its edges, 1.54 ns after it starts.

Nothing that passes the near half of the line's ladder comes back to the pad within 2.25 ns on the 14 dB line (twice the 1.05 ns of the lossless section and the 75 ps of the near ladder half), and a pulse run ends after 1.54 ns. So the pulse run ends each line after its near ladder half in the lossless section's 50 Ω, with the far half's DC resistance (1.092 Ω on the 14 dB line) and the far end's 50 Ω behind it for the operating point, bypassed by 1 mF so that they carry no signal. The far half of the ladder and the far end took about a fifth of a run's CPU time. A test drives a linear pad into this load and into the whole line with its far end, and finds the same operating point and the same pad and line current within 10 ppm of the pulse until the echo returns. The run takes the whole line and far end on a line shorter than 0.68 times the 14 dB line, whose echo would return within the run.

The far end of a linear channel with a fixed far-end load is a linear function of its input voltage, so the far-end pulse is computed from the pad pulse in a second, passive deck. The pad pulse is taken with the line attached, so the driver sees the lane's own load for as long as the run lasts, and the pulse run also records the current into each line. The far-end deck drives each line with that current plus what the pad's own conductance and capacitance draw at the pad voltage, into that conductance and capacitance. The pad then follows its record for the first nanosecond and afterwards terminates the line as the driver does, so the far end's reflection is absorbed at the pad as on the board and reaches the far end again at about 3.6 ns with its real size. Every source starts and ends at zero. The pad is already moving where the tap line crosses zero, and the deck's operating point held that first current (3.1 µA for the main tap at tt) as an offset of the far end (66.7 µV) until the pulse arrived, which put a step of that size at the very edge of every step response. A test compares this with one run of a linear pad, the whole line and the far end.

Each run is divided by two (the tap moved from −1 to +1 and back) and by the tail current of its reference code, so the model scales it by the current of any code. Nothing is scaled by the swing that the tap line reaches, so a selector that falls short of the rails shows in the model. The tail current per unit falls as the code rises, because the tail node drops with the current:

| Corner | Main, one unit at code 1 (mA) | Main, per unit at code 31 (mA) | Fall (%) | Full codes, pre / main / post (mA) |
|---|---|---|---|---|
| tt | 0.2598 | 0.2442 | 6.0 | 1.722 / 7.569 / 3.677 |
| ss | 0.2539 | 0.2325 | 8.5 | 1.650 / 7.206 / 3.514 |
| ff | 0.2646 | 0.2509 | 5.1 | 1.767 / 7.779 / 3.775 |

These come from the model bench runs listed under Results (the current decks, transistors).

### Pulse record

The far-end run lasts 10.48 ns from the rise of the tap line. The pulse record ends one whole UI after the last sample at or above 0.1 % of the run's peak (TAIL_FRACTION in benches/model_bench.py and model/bastap_model_pkg.sv), taken over all three taps, so every record has the same length. The run must go on for at least 20 UI past the record, which shows that the tail stays below the fraction, and the record may hold at most 240 UI, which leaves 127 eye bits in the model's 416-bit record while the main cursor lies within 45 UI of its edge. The model counts the eye bits again and stops below 127. The bench stops with the fraction still reached, and the UI where it was last reached, when either fails. The model stops as well when the last UI of a record it reads holds 0.1 % of the peak or more.

On the 14 dB line the record holds 139 to 148 UI, because the far end's reflection returns at about 3.6 ns with more than 0.1 % of the peak. The record of a run is longer than that of a lone pulse (100 to 102 UI), because a run carries more of the line's slow tail against its peak. The former record of 79 UI cut a tail that still held 0.67 % of the peak on the longer line of the design review (Design review, Review of the trained slice, T7).

### Duty path

The duty path is linear in the trim code. Its parameters come from duty.sp, which holds clkgen, ffe_delay with its replica selector, and duty_detector, with the loads of the dcc_range bench, under the bench clock. The dividers have no operating point, so every setting is a transient of its own from zero: codes 0, 56, 64, 72 and 127 with SWAP clear, code 64 with SWAP set, and code 64 again with duty_rc started 60 mV out of balance. The clock path settles for 520 ps, and the figures are taken over the next four CK periods. A run at code 0 or 127 reads CKD alone, which has settled by 360 ps, so it reads from 360 ps and stops three periods later. The bench clock is a B-source trapezoid, which has the edges of a PULSE without its breakpoints, at each of which ngspice restarts its time step small. It saves about a seventh of the time points and moved mismatch_code64_ps by less than 0.001 ps and ckd_mismatch_code64_ps by 0.009 ps at most. The settings cannot share a transient, because the leak correction below holds only between runs whose duty_rc states came the same way from the start (see the failure note Duty steps chained in one transient). At ss with doubled wires, a settling of 520 ps instead of 680 ps moved mismatch_code64_ps and tap_difference_ps by less than 0.001 ps, and 360 ps moved them by 0.037 and 0.050 ps. E is held high and O low, so every latch output is static and each tap line is a 12.5 GHz clock, like DY.

The StrongARM compares the two outputs of duty_rc, which settle to the averages of DY and DYB in about 20 ns. The deck integrates DY − DYB over the four whole CK periods instead. DY and DYB droop into duty_rc's first resistors, so this average also carries part of duty_rc's own state (the mean of MID − MIDB in the same window). The run that starts out of balance measures that part, the leak, and each replica average is taken to the value that duty_rc settles to:

    settled = (average − leak · state) / (1 − leak)

A study deck at ss (not kept) held codes 64 and 72 for 24 and 20 ns. duty_rc settled to −7.2 and +17.1 mV, against −7.16 and +17.14 mV from this formula and −4.7 and +15.9 mV from the bare average of the short window.

Each settled average is turned into ps of CKD mismatch with the slope of the replica's average between codes 56 and 72, against CKD's mismatch (high time minus low time at VDD/2) at the same codes. SWAP exchanges the replica's inputs. It therefore inverts the UI mismatch that the replica sees, and leaves a skew of the replica's own as it is. With v_clear and v_set the replica's views at code 64:

| Parameter | Definition |
|---|---|
| trim_step_ps | (CKD mismatch at code 127 − CKD mismatch at code 0)/127 |
| mismatch_code64_ps | (v_clear − v_set)/2, the UI mismatch at code 64 that the model gives the replica and the taps |
| replica_skew_ps | (v_clear + v_set)/2 |
| ckd_mismatch_code64_ps | CKD mismatch at code 64 (reported) |
| replica_gain | The replica's slope over VDD/80 ps, the slope of an ideal rail-to-rail replica (reported) |
| tap_difference_ps | The tap line's view at code 64 furthest from mismatch_code64_ps, less mismatch_code64_ps (reported). Each tap line's view is its average over its own slope. The tap lines carry no RC, so their averages need no leak. |

The detector offset is 0. The model carries no device mismatch, and the StrongARM is symmetric, with a dummy load on the free side of its latch. A study deck (not kept) bisected the comparator's trip point at DC, with both inputs at VDD/2 behind 10 kΩ and 120 fF, and found it within 3 µV of zero at tt, ss and ff, about 0.0003 ps.

The signs follow the transistor detector. A positive average means that DY is high for longer than it is low with SWAP clear, and benches/detector.sp then expects DCC_UP low. model/duty_path.sv forms (SWAP ? −mismatch : mismatch) + skew and asserts DCC_UP when the sum is negative, so it decides as the transistor detector does at both values of SWAP. The bench fails when the replica's slope is not positive, when an average does not move monotonically from code 56 to 72, or when the leak lies outside 0 to 0.5.

The views at code 64, in ps of CKD mismatch, from the model bench runs listed under Duty loop against the transistor detector:

| Corner | CKD crossing | Replica (mismatch_code64_ps) | replica_skew_ps | Pre | Main | Post | replica_gain | Leak |
|---|---|---|---|---|---|---|---|---|
| tt | −0.525 | −0.409 | 0.002 | −0.387 | −0.422 | −0.387 | 1.11 | 0.126 |
| ss | +1.348 | −0.648 | 0.003 | −0.601 | −0.676 | −0.600 | 1.34 | 0.209 |
| ff | −0.701 | −0.313 | 0.002 | −0.304 | −0.319 | −0.304 | 1.05 | 0.086 |
| ss, wires doubled | +3.354 | −0.556 | 0.003 | −0.491 | −0.562 | −0.490 | 3.39 | 0.381 |

The replica and the three tap selectors see the same split of the CK period within 0.07 ps, while CKD's crossing at VDD/2 lies up to 3.9 ps away from it, so the model gives the replica's view to the taps as well. The skew that SWAP leaves alone is under 0.01 ps, because DY and DYB share the replica's rise and fall asymmetry and the difference of their averages cancels it. The model used to take its mismatch from CKD's crossings and its skew from single-ended crossings of DY, which keep that asymmetry (−2.8, −8.2 and −1.1 ps at tt, ss and ff, −22.5 ps at ss with doubled wires). Its two lock codes then sat 45, 58 and 27 codes apart.

At the top code at ss with doubled wires, CKD's low phase is too short for the replica to follow, so the replica is read at codes 56 to 72 alone. There the replica's gain of 3.39 and its leak of 0.38 are the largest. A study deck (not kept) held code 64 there for 20 ns, and DY − DYB averaged −15.65 mV over its last four periods, against −15.59 mV from the formula. The slope there was not checked against long runs.

The seven duty runs take 30 to 59 CPU s a corner in the runs under CPU time.

## Duty loop against the transistor detector

The logic locks twice, with SWAP clear and then set, and applies the mean of the two lock codes, rounded half up. The model prints both lock codes and the applied trim code, and the duty bench does the same two locks with the transistor detector for each of its 16 seeds.

| Corner | Model: locks, SWAP clear / set | Model: trim_code | Model: ui_mismatch_ps | Transistors: locks, SWAP clear / set | Transistors: gap, set − clear | Transistors: applied code |
|---|---|---|---|---|---|---|
| tt | 67 / 67 | 67 | −0.033 | 71.1 / 69.4 | −1.6 ± 5.0 | 70.6 ± 2.7 |
| ss | 66 / 66 | 66 | −0.083 | 72.3 / 71.6 | −0.6 ± 2.9 | 72.1 ± 2.3 |
| ff | 67 / 67 | 67 | −0.069 | 72.3 / 70.1 | −2.2 ± 6.3 | 71.4 ± 3.2 |
| ss, wires doubled | 65 / 65 | 65 | −0.134 | not run | not run | not run |

The model's figures come from the model, with its parameters from schematic block runs: `signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/det_model_CORNER`, and `--corner ss --at wscale=2 --out build/runs/det_model_ss_wscale2`, on revision 3621b57 with the changes of this work. The transistor figures are means over the 16 seeds of the table that the duty bench prints at the end of its log (build/signoff/bastap/spec/duty/CORNER/command.log) in the sign-off run of revision 7767260 (`signoff run signoff/bastap.toml`), on schematic netlists with threshold mismatch. Each ± is one standard error of the mean. The circuits and the duty bench are the same from revision 6dd0c82 to the revision of this work. The duty bench does not run with doubled wires.

The model's two locks sit at the same code at every corner, since its skew is under 0.01 ps and it has no offset. On transistors, each seed's comparator offset (its trip point has a spread of about 6 mV at one sigma over the seeds) moves the two locks apart by up to 50 codes either way, and the mean gap of −0.6 to −2.2 codes agrees with zero within its standard error.

The applied codes do not agree as well. The transistor means lie 3.6, 6.1 and 4.4 codes above the model's trim code at tt, ss and ff, which is 1.3, 2.6 and 1.4 standard errors, or 0.45, 1.73 and 0.36 ps of CKD mismatch. The cause was not found. It is not the detector's skew or offset, which the mean of the two locks cancels. Nor is it the duty bench's own deck, which has clkgen without its dividers, a bench WCK and looser tolerances. A study deck (not kept) built from that deck with every threshold offset at zero held code 64 at ss for 24 ns, and duty_rc settled to −7.0 mV there, against −7.2 mV in the model's deck.

## Search and register write

While the sequencer waits in its TAPS step, which sends CTRL.pattern, the model records twelve words of PRBS7 from the logic (and one more whose bits only reach the last eye bits through the precursors), takes the unit far end of each tap at every sample, and evaluates every setting with pre 0 to 7, main 0 to 31 and post 0 to 15 whose units add up to 32 at most (2815 settings). The setting with the largest inner eye height wins, and the first one found wins a tie. The model writes it to TAPS, which ends the wait, checks that STATUS.tap_error stays clear, that bring-up reaches MISSION without a time-out and that the logic applies the codes, and then runs the far end live: the serializer drives the tap lines, ffe_channel recomputes the far-end voltage every picosecond with the codes that the logic applies, and the samples are taken from that signal. The live samples must agree with the superposition on the same bits, or the model stops. Both take the same bits, because the eye bits end where the bit record still holds every bit that reaches their samples (see Eye and bathtub, and the failure note Model stops on a longer line). They then differ only because the simulator rounds each live slot delay to 1 fs, so an edge drifts by up to 16 fs over the 32 slots of a word. Within the record this moves a steep edge by a few µV, and 50 µV is allowed for it. Past the record a step response repeats its last UI and climbs back within 1 ps by up to the tail, so each tap adds its symbol step (2) times its current, its pulse peak, the tail fraction and 16 fs/1 ps:

    tolerance = 50 µV + 2 · 0.001 · 0.016 · Σ_tap I_tap(code) · peak_tap

The second term is about 3 µV at the chosen codes. The model prints the departure and the tolerance. On the runs under Results the departure was 0.38 to 16.45 µV, the largest at ss, whose cause was not traced.

The superposition once gave the post line in slot 0 the first bit of the record instead of the bit sent before it. Where those bits differed, it missed the line's edge in slot 1 and the lone shift of the edge after it. These edges lie before the pulse record of every sample, where a step repeats its last UI, so the departure grew with the lone shift, and the check stopped the model at tt with the make-before-break predriver (see the failure note Model's superposition misses the post line's first edges). With the fix the model gave these figures, from `signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/model_CORNER` on revision 317c81f (model on transistor block runs of the schematic netlists):

| Corner | Lone shift, pre / main / post (ps) | Chosen codes (pre / main / post) | eye_height_mv | eye_width_ui | Departure (µV) | Allowed (µV) |
|---|---|---|---|---|---|---|
| tt | −0.43 / −0.48 / −0.45 | 1 / 22 / 9 | 87.27 | 0.869 | 6.09 | 55.4 |
| ss | −1.55 / −1.42 / −1.41 | 2 / 21 / 9 | 85.39 | 0.845 | 2.78 | 55.5 |
| ff | −0.26 / −0.32 / −0.30 | 1 / 22 / 9 | 87.98 | 0.876 | 1.34 | 55.2 |

On the parameter files of these runs the model before the fix departed by 159.3, 4.87 and 2.53 µV at tt, ss and ff.

tests/test_model_superposition.py runs the model on a record whose post line starts with a lone bit, behind a post pulse whose step still climbs in its last UI, with lone shifts of 0, −0.5 and −2 ps, and the departure must stay below 1 µV. It also builds the model from a copy of its source with the former first symbol planted (tests/cases/model_record_post_line_clamped.patch), which must stop on the check at −0.5 ps and agree without a shift. The build takes about 25 CPU s and the whole file about 35 CPU s.

Any list of settings passed to run_model is judged on the same record. The model prints the eye height and width of each (`model: setting N pre P main M post Q eye_mv = H eye_width_ui = W` in model.log), benches/model_bench.py prints them in the bench's log and returns them in eye_mv and eye_width_ui, and it fails when a setting's line lacks either figure.

## Checks

The model stops with an error when:

- the parameter file is missing, garbled, incomplete or inconsistent (an unknown line, a short pulse, a current table that does not rise with the code, a pulse step other than 1 ps, a run length outside 1 to 16 UI or longer than the record allows, a tap without its lone shift or one beyond a quarter UI),
- bring-up does not reach TAPS within 40000 WCK cycles, leaves TAPS before the write, ends with a time-out or does not reach MISSION,
- the recorded words are not PRBS7,
- the logic applies tap codes over 32 units, or its trim or swap is unknown after reset,
- the trim ends at a rail without the fail flag,
- the logic refuses the chosen taps or does not apply them,
- an eye has fewer than 127 bits or lacks ones or zeros,
- a pulse record ends on a tail of 0.1 % of its peak or more,
- the live far end departs from the superposition by more than its tolerance.

benches/model_bench.py fails when a deck fails (it reads each log, because ngspice can exit 0 after an aborted run), when an output file is short or garbled, when a pulse run stops before its lone bit, when a tap line makes no clean run of 8 UI or a pad run has not settled, when a predriver output makes no clean lone bit or its lone shift is beyond a quarter UI, when a far-end pulse does not fall below 0.1 % of its peak within 240 UI, when the model exits non-zero or prints a line it cannot parse, and when its own eye measurement on the model's samples differs from the model's.

## Results

The table below is written by scripts/results_tables.py (`make tables`) from a whole sign-off run and names the run and its revision in its first line. Every figure comes from the model, with its parameters from transistor block simulations (schematic netlists of the leaf cells). The columns tt, ss and ff are the model bench (`benches/lane.py --model`), and the doubled-wire column is the model inside the lane bench at ss with wscale 2.

<!-- begin table model: generated by scripts/results_tables.py from the sign-off run of revision c217618 in build/signoff/bastap; do not edit -->
Generated by scripts/results_tables.py from the sign-off run of revision c217618 (build/signoff/bastap).

| Figure | tt | ss | ff | ss, wires doubled |
|---|---|---|---|---|
| Chosen codes (pre / main / post) | 2 / 21 / 9 | 2 / 21 / 9 | 1 / 22 / 9 | 2 / 21 / 9 |
| eye_height_mv (at least 35) | 87.00 | 86.10 | 87.45 | 84.62 |
| eye_width_ui | 0.831 | 0.846 | 0.875 |  |
| bathtub_width_ui at 1e-12 (estimate) | 0.713 | 0.725 | 0.751 |  |
| noise_mv, and the driver's share (driver_noise_mv) | 0.549 / 0.227 | 0.561 / 0.254 | 0.542 / 0.209 |  |
| trim_step_ps | 0.196 | 0.194 | 0.222 |  |
| mismatch_code64_ps (the replica's view) / ckd_mismatch_code64_ps | -1.124 / -0.050 | -1.243 / 0.867 | -1.136 / -0.313 |  |
| replica_skew_ps | 0.003 | 0.003 | 0.002 |  |
| Lock codes (SWAP clear / set) and trim code | 69 / 69, 69 | 70 / 70, 70 | 69 / 69, 69 | 70 (trim) |
| UI mismatch after both locks (ui_mismatch_ps) | -0.143 ps | -0.077 ps | -0.025 ps |  |
| Pulse record (UI) | 143 | 139 | 148 |  |
| Bits in the eye | 237 | 241 | 232 |  |
<!-- end table model -->

The bathtub assumes 0.3 ps rms random jitter and the noise in the table, and no other jitter than the ISI, the lone shift and the duty mismatch in the waveform. It is an estimate over the bits in the table, not a measured error rate. The eye takes fewer bits than with the former one-UI pulses (278 to 280), because the record of a run is longer (see Pulse record).

## Agreement with doubled wires

The project holds the model's eye within 20 % of the transistor lane's at the chosen codes with every wire load doubled at ss (model_agreement_wires_doubled). With the model of revision bbabfd6 the lane's eye was 71.62 mV at pre 1, main 22, post 9, while the model gave 88.64 mV (build/runs/agr_model_ss2), only 1.38 mV under its eye with normal wires (90.02 mV in build/runs/pul_model_ss).

### Where the lane loses its eye

The lane was run at ss with the codes 1, 22, 9 and TRIM at code 64, with probes on the tap lines, the predriver outputs and the pad (`benches/lane.py --codes 1,22,9 --trim 64 --probe ...` under the environment that signoff gives the lane at ss, with wscale set in its header). The table gives the far end at the lane's decision phase by the pattern of a bit and its neighbours (build/runs/agr_ss1 and agr_ss2, and the model's samples in build/runs/agr_model_ss2).

| Figure (ss, codes 1 / 22 / 9) | Lane, wires at 1 | Lane, wires doubled | Model of revision bbabfd6, wires doubled |
|---|---|---|---|
| Eye height (mV) | 83.88 | 71.62 | 88.64 |
| Lone 1 (010), mean and lowest (mV) | 45.9, 39.8 | 42.5, 34.8 | 47.6, 43.2 |
| Run of ones (111), mean (mV) | 58.9 | 58.9 | 53.5 |
| Lone bit on the tap line, share of the line's swing | 0.94 to 0.95 | 0.77 to 0.81 | 0.77 (bench) |
| Lone bit at the predriver output, share of its swing | 0.99 to 1.00 | 0.96 to 0.99 | |
| Edge after a one-UI run at the predriver outputs, against one after a longer run (ps) | −0.77 to −0.88 | −3.68 to −3.89 | not modelled |

The lane loses its eye in the lone bits. With doubled wires the sel2 output stage cannot bring a lone bit to the rails of the doubled tap wire and the predriver input, so the edge that ends it starts from 0.8 of the swing and crosses early. The predriver restores the swing, so the lone bit reaches the CML pairs at full swing but 3.7 to 3.9 ps narrow, while an edge after a run of two UI or more moves by 0.3 ps at most. A narrower bit at full swing is a shift in time, not a smaller pulse, so no single pulse shape serves both the lone bit and the run. The model summed the lone pulse into its step response, which read the lone bits about right but left a run of three ones 9 % short (53.5 against 58.9 mV), and with it the tail of intersymbol interference that closes the lane's eye. The CKD phases themselves stayed balanced at the selectors (the differential crossing of CKD and CKBD gave a high time 0.14 ps shorter than the low time with doubled wires and 0.55 ps with normal wires).

To find which wires cost the eye, the same lane was run with wscale 2 on one group of wires at a time, by a copy of the netlists with those wire loads doubled:

| Wires doubled (ss, codes 1 / 22 / 9, TRIM 64) | Eye height (mV) | Edge after a one-UI run, main predriver (ps) | Run folder |
|---|---|---|---|
| None | 83.88 | −0.88 | build/runs/agr_ss1 |
| Clock (ckbuf, dcc_trim, div2_tspc, ck_delay, CK spine, CKD wire) | 84.11 | | build/runs/agr_split_clock |
| Driver (predrv, cml_pair, tail_unit, bias, term_pad, driver wires, pad lead) | 82.87 | −1.07 | build/runs/agr_split_driver |
| Delay stage data (latch_hr, sel2, latch wires, tap lines, replica line) | 76.03 | −2.97 | build/runs/agr_split_delay |
| All | 71.62 | −3.68 | build/runs/agr_ss2 |

The delay stage's own wires cost most of the eye, and the driver's add to it, because the doubled predriver input wires load the same tap line.

### Attempts

| Attempt | Model change | Run of the model (ss, wires doubled) | Model's codes | Model eye (mV) | Lane eye at those codes, TRIM 64 (mV) | Model against the lane |
|---|---|---|---|---|---|---|
| 1 | Lone pulses taken behind real latch_hr and sel2 cells on a real ck_delay (revision bbabfd6) | build/runs/agr_model_ss2 | 1 / 22 / 9 | 88.64 | 71.62 (build/runs/agr_ss2) | +23.7 % |
| 2 | Step responses from runs of 8 UI instead of sums of lone pulses | build/runs/agr_a2_model_ss2 | 2 / 21 / 9 | 88.52 | 77.68 (build/runs/agr_a2_lane_ss2_2_21_9) | +14.0 % |
| 3 | Attempt 2 and the lone shift, measured per tap at the predriver output | build/runs/agr_final_model_ss2 | 1 / 21 / 10 | 84.72 | 81.52 (build/runs/agr_a3_lane_ss2_1_21_10) | +3.9 % |

Attempt 2 raised the settled far end of a long run from 63.84 to 72.22 mV at pre 1, main 22, post 9, but it also gave every lone bit its full width, so its eye barely moved. It chose pre 2, main 21, post 9 and met the limit there (+14.0 %), but at pre 1, main 22, post 9 it still read 87.96 mV against 71.62 mV (+22.8 %), so its agreement rested on the setting and not on the lone bits (the eyes of a setting that the model did not choose come from the model binary run again on that run's parameter file with the setting listed). Attempts 1 and 2 were run on the code of their own attempt. Attempt 3 keeps the step of attempt 2 and moves the edge that ends a lone bit by the shift that the bench measures (−4.82, −4.50 and −4.58 ps for pre, main and post at ss with doubled wires). At pre 1, main 22, post 9 it reads 76.12 mV against 71.62 mV (+6.3 %). It also finds that a larger post tap serves the doubled wires better, and chooses pre 1, main 21, post 10, at which the transistor lane's eye is 81.52 mV instead of 71.62 mV. With normal wires the model gave 91.35, 90.02 and 88.67 mV at tt, ss and ff in attempt 1 (build/runs/pul_model_CORNER, all at pre 1, main 22, post 9), 90.15, 89.06 and 87.50 mV in attempt 2 (build/runs/agr_a2_model_CORNER, pre 2, main 21, post 9 at ss, whose model binary was run again on the run's parameter file with a lone shift of 0, which is attempt 2's arithmetic), and 90.49, 89.65 and 88.14 mV in attempt 3, within 3.4 % of the transistor lanes (see Results). The lone shift there is at most 1.01 ps.

In these runs attempt 3 is within the limit, at +3.9 %. With the detector of the Duty path section, whose trim code at ss with doubled wires is 65, the lane bench itself (`signoff sim signoff/bastap.toml lane --corner ss --at wscale=2 --out build/runs/c_lane_ss_w2`, revision 01855f0) gave 82.67 mV at pre 1, main 21, post 10 against the model's 84.39 mV, 2.1 %, and the CI run of revision 73fccc4 gave the same figures. The earlier detector trimmed to code 56 there, where a lane gave 53.96 mV and 0.702 UI at pre 1, main 22, post 9.

## Agreement with the transistor lane

The lane bench (`signoff sim signoff/bastap.toml lane --corner CORNER`) runs the model first, then the transistor lane at the chosen codes and at two other settings, with TRIM at the logic's trim code, and prints model_error_pct, the worst difference in eye height relative to the transistors. The specification allows 20 %. In the CI run of revision 73fccc4, over 128 bits of the transistor lane, it gave:

| Corner | Setting (pre / main / post) | Model (mV) | Transistor lane (mV) | Difference |
|---|---|---|---|---|
| tt | 1 / 22 / 9, chosen | 90.38 | 89.13 | +1.4 % |
| tt | 0 / 22 / 10 | 89.56 | 86.63 | +3.4 % |
| tt | 2 / 20 / 8 | 85.55 | 85.04 | +0.6 % |
| ss | 2 / 21 / 9, chosen | 89.95 | 87.84 | +2.4 % |
| ss | 0 / 22 / 10 | 87.52 | 85.23 | +2.7 % |
| ss | 2 / 20 / 8 | 82.76 | 82.85 | −0.1 % |
| ff | 1 / 22 / 9, chosen | 87.97 | 86.88 | +1.3 % |
| ff | 0 / 22 / 10 | 87.05 | 84.79 | +2.7 % |
| ff | 2 / 20 / 8 | 83.32 | 82.61 | +0.9 % |
| ss, wires doubled | 1 / 21 / 10, chosen | 84.39 | 82.67 | +2.1 % |

model_error_pct was 3.38 % at tt, 2.68 % at ss and 2.66 % at ff, and model_error_wires_doubled_pct 2.08 %.

## Planted fault

tests/faults/model_post_tap_adds.patch wires the post pair of spice/ffe_driver.sp in the same sense as the main pair, so the post tap adds to the cursor. The model bench then measures a post pulse of the main pulse's sign, the search drops the post tap, and the eye closes to 29.13, 28.06 and 29.04 mV at tt, ss and ff (pre 4, main 28, post 0 at each), under the 35 mV of model_eye_height. These figures come from `signoff sim signoff/bastap.toml model --corner CORNER` on a copy of revision 3621b57 with the changes of this work and the patch applied, outside the fault check of signoff run. With the runs of 8 UI and the lone shift, the same patch on a copy of revision bbabfd6 with the changes of this work gave 28.81 mV at tt (pre 4, main 28, post 0), and ss and ff were not run. On copies of revisions 3c7d29a and 470992c with the patch, the eye closes to 28.70, 23.25 and 28.79 mV and to 28.70, 23.24 and 28.79 mV at tt, ss and ff (pre 4, main 28, post 0 at tt and ff, pre 5, main 27, post 0 at ss), in build/runs/g_model_CORNER and f_model_CORNER, which shows that the block decks of CPU time keep the fault.

## CPU time

Each bench that runs the model simulates the blocks itself, and nothing is kept between runs, so a whole sign-off run simulates them ten times: in the model bench at tt, ss and ff, in the lane bench at the same corners and at ss with doubled wires, and in the model fault at tt, ss and ff.

| Corner | Former block decks (CPU s) | Present block decks (CPU s) | Present against former |
|---|---|---|---|
| tt | 278 (current 50, noise 1, pulse 144, admittance 1, far end 8, duty 73) | 140 (current 10, noise 1, pulse 67, admittance 1, far end 7, duty 55) | 50 % |
| ss | 200 (current 38, noise 1, pulse 97, admittance 0, far end 7, duty 57) | 109 (current 11, noise 0, pulse 60, admittance 0, far end 6, duty 30) | 55 % |
| ff | 255 (current 48, noise 1, pulse 146, admittance 1, far end 8, duty 52) | 156 (current 14, noise 1, pulse 78, admittance 1, far end 7, duty 55) | 61 % |
| ss, wires doubled | 182 (current 35, noise 0, pulse 90, admittance 0, far end 7, duty 49) | 106 (current 10, noise 1, pulse 55, admittance 1, far end 7, duty 33) | 58 % |

The former decks are those of revision 3c7d29a and the present ones those of revision 470992c, both run by `signoff sim signoff/bastap.toml model --corner CORNER` (and `--corner ss --at wscale=2`) on the schematic netlists. The two runs of a corner ran at the same time, one corner after the other, while other simulations shared the machine (build/runs/r2_model_CORNER and n2_model_CORNER). The same runs repeated beside more of them gave 308 against 133, 260 against 157, 289 against 178 and 203 against 119 CPU s (build/runs/r_model_CORNER and n_model_CORNER), and four runs of the former decks at tt gave 248 to 308 CPU s. The time of a deck varies that much with the load, as the duty decks at ff show: 52 to 70 CPU s for the former and 55 to 59 CPU s for the present one in the bench runs, and 85 against 54 CPU s when the two decks of build/runs/r2_model_ff and n2_model_ff were run one after the other with plain ngspice. The work they do is steadier:

| Decks | Former | Present |
|---|---|---|
| Pulse runs | Twelve transients (six of 1.56 ns, six lone bits of 0.66 ns), twelve operating points, the whole line and far end | Six transients of 1.54 ns, six operating points, the near half of the line |
| Tail current sweeps | 56 codes, each found by gmin stepping | 639 points of the Gray walk, of which one or two fall back to gmin stepping |
| Duty runs | Seven transients of 1.04 ns, about 8,500 time points | Five of 0.85 ns and two of 0.61 ns, about 5,600 time points |

The six pulse runs still take about half of the block time, because each carries 180 devices of ck_delay, latches and selectors beside the driver, at a step of 1 ps. A step of 1.5 ps in the duty runs would save a third of their time, and it moved ckd_mismatch_code64_ps by 0.017 ps at tt, so it was not taken. A step of 1.5 ps in both the pulse and the duty runs (build/runs/s15_model_CORNER, revision 21f38b1 with the change) moved the lock at ff from 67 to 68 and the eye at tt by 0.13 mV, and what it saved was within the spread of the machine from run to run, so it was not taken either. In the CI run of revision 21f38b1, with eight simulations at a time, a block simulation took 146 to 221 CPU s. The model is built once by make (about 40 CPU s) and never inside a bench.

The present decks give the model the same chosen codes, trim codes and lock codes as the former ones at all four corners, eye heights within 0.007 mV, run pulses and one-UI pulse peaks within 20 ppm, tail current tables within 0.006 %, lone shifts within 0.004 ps, trim step, mismatch, skew and tap figures within 0.001 ps, ckd_mismatch_code64_ps within 0.01 ps and the model's ui_mismatch_ps within 0.002 ps (model figures on transistor block runs, build/runs/n_model_CORNER against r_model_CORNER, and n2 against r2). The figures under Results come from the present decks.

## Running the model

Build it with `make model` (also part of `make all`), then run one corner:

```
signoff sim signoff/bastap.toml model --corner tt --out build/model/tt
```

The run folder (build/model/tt/spec/model/tt/model) keeps the decks, their logs, the parameter file (model.parameters), the model's log and its far-end samples (samples.txt, one bit a line: the bit, then 40 samples in volts).

The line is the project's own 14 dB line unless BASTAP_CHANNEL_LENGTH gives another length, as a multiple of it (above 0 and at most 4). spice/channel.sp scales the whole line, its loss and its delay, by its length parameter. The lane bench reads the same variable, puts the same length on the channel of its transistor decks and checks that the model ran on it, so the model's codes and the transistor lane share one line.

## A longer line

`make model_long_line` runs the tap search at tt on a line 1.25 times as long as the project's own, about 225 mm, with BASTAP_CHANNEL_LENGTH=1.25 (run folder build/model_long_line/signoff). It first runs the deck of the channel bench at that length with plain ngspice (build/model_long_line/channel.sp). The model figures below come from the same model run, `BASTAP_CHANNEL_LENGTH=1.25 signoff sim signoff/bastap.toml model --corner tt --out build/runs/agr_final_long_line`, on revision bbabfd6 with the changes of this work, and the line's losses and delay from the channel deck of `make model_long_line` on revision 3621b57, which this work does not change.

| Figure | 14 dB line (build/runs/agr_final_model_tt) | Line 1.25 times as long |
|---|---|---|
| Loss at 12.5 GHz between 50 Ω ports (dB) | 14.00 | 17.58 |
| Loss at 12.5 GHz into the far end's 150 fF (dB) | 14.35 | 17.91 |
| Delay at 6.25 GHz (ns) | 1.20 | 1.50 |
| Main cursor after its edge (ps) | 1257 | 1560 |
| Pulse record (UI) | 143 | 154 |
| Far-end main peak of the one-UI pulse per mA (mV) | 10.64 | 8.69 |
| Chosen codes (pre / main / post) | 1 / 22 / 9 | 3 / 20 / 9 |
| eye_height_mv | 90.49 | 60.25 |
| eye_width_ui | 0.883 | 0.842 |
| bathtub_width_ui at 1e-12 (estimate) | 0.772 | 0.719 |
| Bits in the eye | 237 | 219 |
| Live far end against the superposition (µV) | 0.38 | 0.25 |

The loss of the 14 dB line is from `signoff sim signoff/bastap.toml channel --corner tt --out build/runs/pul_channel_tt`. The lane bench page, under A longer line, runs the transistor lane on the same line at tt, where the model chose the same codes and gave the same eye (60.25 mV and 0.842 UI), and compares the two at three settings.

## Limits

- Each tap's pulse is taken behind its own selector and latches, not through the seven-latch chain of ffe_delay, and is timed from the rise of its own line, so the model has no tap skew between the selectors and no data-dependent selector jitter.
- An edge moves only by whether it ends a one-UI run. The lone shift is measured on a lone bit after a settled run, so it is larger than the mean shift in the lane, where some lone bits follow short runs (−4.50 ps in the bench against −3.68 ps in the lane for the main tap at ss with doubled wires). Rising and falling edges are treated alike, which the lane bears out (its lone 1s and lone 0s at the predriver outputs are equally wide within about 1 ps).
- The far-end deck terminates the line at the pad with the conductance and capacitance of the driver at 6.25 GHz, so the second reflection of each pulse is modelled with that single-frequency admittance.
- The pulse is taken at the reset codes and scaled by current, so a change of the pulse shape with the code is not modelled.
- The bias line's slow response to a pulse (about 0.2 mV at the pad after 1 ns) is kept only within the 1 ns window.
- The duty path is a straight line in the trim code, with its step from codes 0 and 127 and its mismatch at code 64, and has no detector offset. All three taps get the replica's mismatch.
