# Pulse width distortion read as UI mismatch

## What failed

The duty bench reported 4.15 ps of trimmed UI mismatch at ss and 3.00 ps at tt (seed 8), against the limit of 3 ps, and two design attempts (the selectors as built, and their branch devices doubled) left the row unmet.

## Cause

The PRBS run sent bits 8 to 55 of PRBS7 from the all-ones seed for each code and took the mean offset of the odd-start boundaries minus that of the even-start ones over every crossing. In that window all ten rising transitions fall on even-start boundaries, while the falling ones split three and six. The differential pad signal also keeps its ones longer or shorter than its zeros by up to 2.3 ps at ss (pulse width distortion, from the threshold offsets of the selector's two output halves), and its crossings move with the bits before them. With the rising edges on one parity only, the mean difference carried that distortion as if it were UI mismatch, and the trim cannot remove it, because it lengthens one UI parity and shortens the other.

Reading the CI run of revision a7a5bc1 again (build/signoff/bastap/spec/duty/ss, the same waveforms) with the rising and falling crossings apart showed it. For seed 8 at ss the rising crossings sat 1.1 to 1.3 ps ahead of the falling crossings of the same parity, and the falling crossings alone gave 2.35 ps at the applied code where the bench printed 4.15 ps. The falling crossings alone still mix in the inter-symbol interference of the few bits before each edge, so they were not used as the fix.

A trial that moved the detector onto MAIN itself (two 4-fin inverters from MAIN and MAINB into duty_rc, the clock pattern on E and O in the decisions, and its inverse for the swap) was run on seeds 7, 8, 9 and 12 at ss under the former measure. It gave 1.54, 2.34 and -2.13 ps for seeds 7, 8 and 12 (seed 9 stopped on an inconsistent decision 3 µV apart), against 3.17, 4.15 and -1.76 ps for the replica. Runs of seed 8 with a static clock pattern at the pad showed the ones longer than the zeros in both polarities, which led to the cause above. The trial was not taken further and is not in the design.

## Fix

The PRBS run now repeats a 23-bit run of PRBS7 (bits 29 to 51 from the all-ones seed), and each code is measured over exactly two periods. Because the period is odd, each transition, with the same bits before it, falls once on an even-start and once on an odd-start boundary. The bench pairs boundary j with boundary j + 23 and takes twice the mean of their odd-minus-even offsets, so rise and fall asymmetry and inter-symbol interference drop out and only the UI mismatch remains. The pulse width distortion is printed as its own figure (pulse_width_distortion_ps). Each code's segment is 50 bits (4 to settle and 46 measured) instead of 48.

tests/test_duty_measure.py checks the paired measure on crossings with a known mismatch under 3 ps of pulse width distortion and 0.7 ps a bit of inter-symbol interference, where one period alone reads 2.83 ps for a true 0.5 ps.

## Runs

- The former figures: `bash .ci/run` on a clean clone of a7a5bc1, duty bench at tt, ss and ff, read again with the rising and falling crossings apart (a one-off script, not kept).
- The MAIN trial: `DUTY_SEEDS=7,8,9,12 signoff sim signoff/bastap.toml duty --corner ss` on a scratch copy with the trial's bench and netlist edits, and the two clock-pattern runs of seed 8 in ngspice directly.
- The fix: `signoff sim signoff/bastap.toml duty --corner CORNER --out build/duty3/CORNER` at tt, ss and ff (see the results on the duty page).
