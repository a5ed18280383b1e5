# Duty bench stops on the last crossing of a segment

## What failed

On the redesigned clock path (ckbuf as two trimmed chains into a split latch, dcc_trim as binary varactor banks, ck_delay with its 48/34-fin output stage) the duty bench at ss stopped with `boundaries 25 and 48 do not both carry a transition, so the pattern is not periodic there`. Every seed and case had finished its locks and its PRBS run. Read again from the waveforms, the paired measure failed in the untrimmed segment of seeds 5, 9 and 10, the trimmed segment of seed 10, and the trimmed segment of the nominal device with the pad clock high 4 ps longer. The same stop came back on the run with sel2's branch devices at 12 and 16 fins. The run of the final sel2 (16-fin output inverters as well) at ss did not stop, but any change of the delay from CKD to the pad can bring the stop back.

## Cause

The window of a segment holds boundaries first_index to first_index + 45, and first_index is the first boundary at least two CK periods after the code is set. The last boundary therefore lies somewhere in the segment's last UI, while the bench keeps only the crossings before the segment's end. With the new clock path's delay from CKD to the pad, that boundary sits 2.8 ps before the cut for seed 5, 2.5 ps for seed 9, 1.5 ps for seed 10 and 0.5 ps for the +4 ps case (2.7 ps for seed 1, which was read), so a crossing there that comes a few picoseconds late is dropped and its pair at boundary 25 has no partner. The runs on the old clock path did not stop there.

## Fix

The bench now keeps the crossings half a UI past each segment's end and runs the PRBS deck that far. When the cut is moved half a UI out (crossings before the segment's end plus UI/2), every seed is read, and the seeds that the bench did print keep their figures to the last digit. The extra crossings that the wider cut takes in lie outside the window's boundaries, which the pairing ignores. The 3-sigma figures that the failure note Duty 3-sigma at ss on the new clock path gives were read that way from the runs' own waveforms (prbs.dat of each seed), with the bench's own grid, pairing and three-sigma functions.

## Runs

- `DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/duty_ss_base` on revision 37b3d2d, and `--out build/runs/duty_ss_s2` on 5e6b71e, transistors with threshold mismatch.
- The positions of the last boundaries against the cut: the same one-off reading.
- The reading: a one-off script under build/study (not kept) that calls benches/duty_measure.py on each seed's prbs.dat.

## Later finding

The stop of seeds 5 and 10 in a later run on the merged design had a second cause, a bit captured one UI late in the first latches, because the bench launched E and O on the pad clock's edge (failure note Duty bench launched E and O on the pad clock's edge). Both fixes are in the bench.
