# A duty decision stood with the first duty_rc section unsettled

## What failed

With a decision search that took fewer runs, four locks came out different although the circuit was the same: seed 14 at tt and seeds 4, 13 and 16 at ss. The lock of seed 4 at ss moved by three codes (SWAP clear, 64 to 61), and its trimmed figure from 1.76 to 1.18 ps.

## Cause

A decision run starts duty_rc at a guessed state, and the bench reads the settled input from the replica's last period before the sample. A decision stood when the output section of duty_rc was within 0.1 mV of its steady state at the sample, or when the settled input lay beyond the run's own input on the side that the StrongARM chose. Neither test looked at the first section (MID and MIDB), and the settled input itself moves with it: the replica drives the 10 kΩ of the first section, so its duty, and with it the settled input, shifts by 0.13 to 0.2 times the differential error of the first section (tt and ss).

Seed 4 at ss took code 64 from its first run, whose first section was 32 mV from its steady state. The run read +6.03 mV, above the trip point (+5.59 mV for the detector alone), and stood because that lay beyond its input. Run again from the corrected start it read -2.5 mV, and code 64 asks down. Seed 13 at ss took code 96 from a run whose output section was within 0.07 mV but whose first section was 8.5 mV off; it read -4.77 mV where a run 0.29 mV off read -2.52 mV. Seed 16 at ss (code 84, first section 1.6 mV off) and seed 14 at tt (code 58, a run 0.09 mV off whose input lay on the other side of the trip point) were decided the same way.

## Fix

The error of a run is the distance of both sections from the steady state at the sample, added. A decision stands only when the settled input lies beyond an input at which the StrongARM chose that side by 0.3 times the run's error, or lies on the run's own side 0.15 mV and 0.3 times the error beyond the trip point of the detector alone, or when the error is under 0.1 mV. Each run's input places the trip point only to within 0.3 times its own error. The corrected start aims 0.15 times the error past the settled input, which takes out most of the droop, and the search is aimed from the settled inputs of every run. doc/duty.md (Decisions and Resolution) has the rules and the seeds that moved.

## Runs

`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner CORNER` before (build/runs/r0_duty_CORNER, revision 3c7d29a) and after (build/runs/a1_duty_CORNER, revision 762b8dd), transistors. The errors of the first section were read from the data files of the former runs (decide_96_0.dat of seed 13 and decide_64_0.dat of seed 4 at ss, decide_84_1.dat of seed 16 at ss) through the bench's own network model.
