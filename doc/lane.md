# Lane bench

The lane bench carries a PRBS7 word stream through the whole slice, the pad and the channel, and compares the bits at the far end with those sent. Every block of the data path is transistors: the leaf cells come from their xschem schematics and the levels above them from spice/. The bench is benches/lane.py, run by signoff as the command bench `lane` (`benches/lane.py --lane`) once for each corner.

## Deck

benches/lane.py writes lane.sp into the run folder from signoff's corner header ($SIGNOFF_HEADER), the leaf-cell netlists ($SIGNOFF_NETLIST), the SPICE levels and the word source, and runs one ngspice with one thread.

| Part | In the deck |
|---|---|
| Clock | CKP and CKN from 0 to VDD per side, 12.5 GHz, 10 ps edges (20 to 80 %), each through 50 Ω |
| Word | rtl/prbs7_word.sv in Icarus through d_cosim, clocked by the transistor WCK, launched 80, 150 or 300 ps after WCK at ff, tt or ss, through one INVx2 and one BUFx2 kit cell per bit on a separate logic supply |
| Slice | spice/bastap.sp with TRIM at code 32 and the tap codes below, IREF 50 µA |
| Channel | spice/channel.sp, 14.0 dB at 12.5 GHz |
| Far end | 50 Ω to a receiver supply at VDD and 150 fF per side |

The dividers have no reset and their loops defeat the operating point, so the supplies ramp from zero over 100 ps under the running clock and the transient starts with `uic`. The transient runs 14 ns with a 1 ps maximum step and KLU. Sparse 1.3 stalls on the word source's bridges.

The tap codes are first-cut values, pre 2, main 20 and post 8 units of 0.25 mA (7.5 mA). About 14 dB of loss at 12.5 GHz leaves a first post-cursor near 0.4 of the cursor, so post is 0.4 of main, and a small pre tap trims the precursor. The model's search replaces these values once the model is built.

## Measurements

The sent bits are read from D[31:0] 10 ps before each rising edge of WCK, which is the word that rank 0 captures. The first two words carry the reset and are left out.

The far-end differential voltage is sampled on the bench clock's UI grid at 40 phases a UI over the last 160 UIs before the end of the run (ending 0.3 ns early). At each phase the decided bits are aligned with the sent bits by the lag with the fewest errors, and the eye is measured against the aligned bits. The bits are decided at the phase of the largest inner eye height, and every one of the 160 bits is compared. A far end that carries the bits inverted is a failure.

| Figure | Meaning |
|---|---|
| errors, bits | Bit errors among the compared bits, at the decision phase |
| eye_height_mv | Inner eye height at the best phase: the lowest sample of a 1 minus the highest sample of a 0 |
| eye_width_ui | Contiguous phases around the best phase with a positive inner height, in UI |
| energy_pj | Energy from the slice's supply and the far-end termination's supply over whole word periods, divided by the bits sent in them |
| rank0_setup_ps, rank0_hold_ps | Worst time from the last D transition to WCK rising, and from WCK rising to the next D transition, at the slice's pins (50 % crossings). The flip-flop's own setup and hold times are not subtracted. |
| cpu_s_per_bit | CPU seconds of the ngspice run divided by the simulated UIs |

The far-end termination carries part of the driver's current, so its supply is counted with the slice's. The logic's buffers and the bench clock source are not counted.

A run of 160 bits proves no low error rate. ngspice's devices are silent in transient, so the eye carries no noise, and the error count is the count of bits simulated.

The run folder keeps lane.sp, lane.log, the waveforms (lane.dat, far_end.dat), the sent bits (sent.txt) and the eye diagram (eye.png).

## Tests

tests/test_lane.py checks the lane's measurements on synthetic waveforms with known answers (eye height, injected errors, energy from known currents, rank 0 margins from a known launch) and checks that an inverted far end, a stopped word clock and a missing vector fail. tests/test_measure.py checks the measurement library underneath.
