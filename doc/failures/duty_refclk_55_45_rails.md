# A 55/45 reference clock rails the duty trim

## What failed

With the pad clock's high time 4 ps longer or shorter than half the period, the nominal device's two locks both end at a rail at tt and ff, so the logic sets fail:

| Case | tt | ss | ff |
|---|---|---|---|
| High 4 ps longer: applied code, trimmed (ps), fail | 0, +0.68, 1 | 11, +0.18, 0 | 0, -2.82, 1 |
| High 4 ps shorter: applied code, trimmed (ps), fail | 127, -1.72, 1 | 121, -0.36, 0 | 127, +3.62, 1 |
| Code 64 with the longer / shorter high time (ps) | +8.99 / -9.85 | +17.37 / -19.44 | -8.09 / +8.73 |

At ss the clock path doubles the input error (17 to 19 ps at the pad for 8 ps of high-minus-low time), and the trim still covers it. At tt and ff the trim reaches its rail first, and at ff 3.62 ps is left at the pad, over the 3 ps of the duty row.

## Cause

The trim covers about +5.1 / -5.2 ps at CKD about code 64 at ff and +7.9 / -8.0 ps at tt, and the clock path adds its own duty gain (design review R3, T4 and U5). A 55/45 clock needs more than that range.

## Fix

None in the bench. The rows duty_refclk_high_plus4, duty_refclk_high_minus4 and their fail flags hold the case at every corner, and they fail at tt and ff until the clock path's duty gain comes near 1 and the trim covers ±8 ps at ff.

## Runs

`DUTY_WORKERS=3 signoff sim signoff/bastap.toml duty --corner CORNER --out build/runs/NAME`, build/runs/v4_tt on revision 982b314 and v3_ss and v3_ff on 6fc318e, nominal device (transistors, no threshold mismatch), with pre 2, main 21 and post 9.

## Later design

With the rebuilt clock path (duty gain 1.0 to 1.1 from CKP to CKD) and the trim widened to about ±12 ps about code 64 at every corner (Clock generator page), the CI run of revision df6e65b meets both rows and both fail rows at tt, ss and ff (README, Results).
