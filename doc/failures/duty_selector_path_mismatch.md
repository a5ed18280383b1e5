# Trimmed UI mismatch over 3 ps at ss

## What failed

In a duty bench run at ss that stopped at seed 11 (a decision left unresolved, since handled), three of the twelve seeds that finished kept more than 3 ps of UI mismatch after the trim: 3.16 ps (seed 7), 4.20 ps (seed 8) and 2.96 ps (seed 9). Seed 8 had 1.46 ps at code 64 and the loop moved it to code 72, away from zero.

## Cause

The double lock cancels what the swap inverts: the replica's rise and fall skew and the comparator's offset. It does not cancel the difference between the two clock paths of a selector, the A path that passes its input while CKD is high and the B path that passes the other while CKD is low. With delays d from the CKD edge to the output, the loop settles the CKD high time at half a period plus half the difference of (dA rise + dA fall) and (dB rise + dB fall) of the replica. The MAIN tap has its own such difference, from its own devices, and the even/odd mismatch at the pad follows the tap's, not the replica's. Each path runs through 3-fin inverters and 4-fin transmission gates, whose threshold offsets are 15 to 17 mV at one sigma. The trimmed figures of the twelve seeds have a standard deviation of about 2 ps at ss (the PRBS pattern's share included), well over the 1.2 ps at three sigma that the duty budget allows for the selectors and their clock wiring.

## Size of the selector part

benches/sel2_path_study.py puts a one-sigma threshold offset (vt_sigma_fin/sqrt(fins)) on each device of one sel2 in turn and measures the even-minus-odd UI mismatch that the cell adds, averaged over both data directions, into the main predriver as load. Only the devices of the four data branches count, because the output inverters and the cross-coupled pair are shared by both paths and moved the figure by less than 0.001 ps. At ss (transistors, schematic netlist of the ss duty run build/duty2/ss) one sel2 adds 0.73 ps at one sigma. Each transmission-gate nmos (4 fins, 15 mV) contributes 0.29 ps, each transmission-gate pmos 0.20 ps, and each input inverter's pmos and nmos (3 fins, 17 mV) 0.09 and 0.05 ps. The trimmed residual is MAIN's difference less the replica's, so the two cells give 1.03 ps at one sigma, about 3.1 ps at three sigma against the limit of 3 ps.

Scaling the branch devices (input inverters and transmission gates, not the output inverters) by k gave, from the same study:

| k | Clock gate fins a phase, one sel2 | CK to output (ps) | sigma of one sel2 (ps) | sigma of the trimmed residual (ps) |
|---|---|---|---|---|
| 1 | 16 | 17.0 | 0.73 | 1.03 |
| 2 | 32 | 13.6 | 0.41 | 0.58 |
| 4 | 64 | 11.6 | 0.27 | 0.38 |

The sigma falls faster than 1/sqrt(k), because the larger gates also shorten the path whose delay the offsets modulate. The study drives CK and CKB through 100 Ω and 10 fF, so it leaves out the slower CKD edges that the added load would bring.

## Cost

CKD and CKBD each carry about 131 fins of gate today: 63 from the seven latch_hr (9 fins a clock pin), 64 from the four sel2 (16 each) and 4 from ck_delay's cross-coupled pair. The four sel2 at k = 2 add 64 fins a phase (about 1.5 times the load), and at k = 4 192 fins (about 2.5 times). ck_delay's output inverter (24p/17n fins) must grow by the same factor to keep the CKD edges, which in turn loads CK and CKB from ckbuf and changes dcc_trim's step a code. The trim range measured by dcc_range and the step must then be measured again, together with the trim's cover of the wider CKD spread. The input inverters load the latch outputs k times more, which slows the latches into the selectors, so the crossing bench must be rerun at ss with wires doubled, where rank 3 into ffe_delay already misses (crossing_ss_wires_doubled). The lane must then be rerun at every corner.

## Fix

Not built, because sel2 is used by the lane and there was no time to rerun the lane. Scaling the branch devices of sel2 by 2 would bring the selector part to 0.58 ps at one sigma (1.7 ps at three sigma), which leaves about 1.3 ps for the pattern's share (about 1 ps) and the lock's rounding under the limit of 3 ps. Scaling by 4 gives 1.1 ps at three sigma, at two and a half times the CKD load. The same cell must stay in the replica and the taps so that their systematic parts still match. Any sel2 change must be checked with the crossing bench, dcc_range and the lane, as above.

A different fix is to average MAIN itself during the DCC state, in which the logic sends the clock pattern, so that the detector sees the tap's own A and B paths. That changes the architecture and is not studied here.

## Runs

`signoff sim signoff/bastap.toml duty --corner ss` (build/duty/duty_ss, transistors with threshold mismatch), the run before the decision time-out was lengthened.

The duty bench at ss after its cost was cut gave the same picture (build/duty2/ss, see the duty bench's page). The study: `.venv/bin/python benches/sel2_path_study.py --header build/duty2/ss/spec/duty/ss/header.spice --netlist build/duty2/ss/spec/duty/ss/cells.spice --scales 1` (and 2, 4), about 2 CPU minutes a scale.

## Later finding

The figures above came from the former 48-bit window of the PRBS run, which put every rising transition on one parity and read the pulse width distortion as UI mismatch (see the failure note on the pattern window). With the paired measure the same design gives 2.27 ps at ss as its worst seed (1.26 ps at tt, 1.02 ps at ff), and the trimmed figures have a standard deviation of 1.21 ps at ss. The selector part estimated here (1.03 ps at one sigma) remains the largest term, and no sel2 change is built.

## Later design

sel2's branch devices were later doubled after all, to 6-fin input inverters and 8-fin pass gates, once the junction areas had doubled the selector part (failure note Selector path offsets doubled by the junctions). The statement above that no sel2 change is built held until then.
