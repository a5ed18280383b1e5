# Lane window placed a PRBS7 period early

## What failed

With the settings in one transient, the check that a later setting's window starts one pulse record after its write reported setting 2's window as starting 128 UI before its write. The synthetic lane of three settings, whose far end lags its pad by 1.2 ns, failed that way for every setting after the first.

## Cause

The far end is aligned with the sent bits by the first lag with the fewest errors. PRBS7 repeats every 127 bits, so that lag names the first copy of the window's bits in the sent stream, which lies in the first 127 bits after the start-up words. The index of the window's first bit, and the time at which it left the pad, were therefore off by whole periods for any window later than the first period. The printed first_sent_bit of the runs before had the same ambiguity, but nothing depended on it.

## Fix

The window's first bit is taken among the aligned lag and its whole periods later, as the one whose departure from the pad lies nearest the stated pad-to-far-end delay (1.3 ns a 14 dB line) before the window. The periods are 5.08 ns apart, so the choice is unique for any delay within 2.5 ns of the stated one. The first setting's check, that its window starts at least one pulse record after the first sent bit, uses the same index.

## Run

`.venv/bin/python -m pytest -q tests/test_lane.py -k own_window` on the synthetic three-setting lane, before the fix.
