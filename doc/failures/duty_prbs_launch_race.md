# Duty bench launched E and O on the pad clock's edge

## What failed

On the rebuilt clock path the duty bench at ss stopped on seeds 5 and 10 and on the nominal device with the reference clock high 4 ps longer: the paired measure found a transition at boundary 25 in the first pattern period and its partner at boundary 47, one UI early for a period of 23.

## Cause

The PRBS run changed E and O on each pad clock rise, as the first bench did. With the new ckbuf and ck_delay, CKD rises about 86 ps after the pad clock at ss, so the first latches closed 6 ps after E and O changed. A seed whose offsets moved that edge a little captured one bit a cycle late, and the pad carried a wrong bit. The chip's serializer changes E and O about 45 ps before that edge at ss (crossing bench), so the race belonged to the bench alone.

## Fix

Each decision run records the phase of CKD's rises, and the PRBS run changes E and O half a period after them, midway between the edges that close the first latches, whatever the clock path's delay. The same run also keeps the crossings half a UI past each segment's end, because the window's last boundary can fall in the segment's last UI. The rerun at ss read every seed and case.

## Runs

`DUTY_WORKERS=5 signoff sim signoff/bastap.toml duty --corner ss --out build/runs/i1_duty_ss` on revision d928a03 (the stop), and `--out build/runs/i2_duty_ss` on revision 49f34ce (the fix), transistors with threshold mismatch.
