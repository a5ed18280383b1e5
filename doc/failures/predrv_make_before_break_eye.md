# Far-end eye after the make-before-break predriver

## What failed

With the make-before-break predriver, the transistor lane at pre 1, main 22 and post 9 gave an eye of 82.4 mV at ss, against 87.5 mV with the former inverter stage at the same codes and trim code, and 86.7 mV at tt against 89.3 mV in CI. The eye width grew by up to 0.02 UI, there were no errors, and the eye stays far above its limit.

## Cause

Each data edge now switches the pair in two steps. The rising gate reaches VDD first, which takes the differential current only from full to zero, and the falling gate then takes it to full the other way. The differential current therefore turns over more slowly than with the inverter stage, whose gates moved at the same time, and the lossy channel passes less of the pulse. The model, on block simulations of the new predriver, chose pre 2, main 21 and post 9 at ss at 85.4 mV, so it sees the same loss.

## Attempt

A stronger pull-down stack (20 fins on the own chain and 16 on the other output, where the kept stage has 14 and 10) makes the second step faster. It raised the eye at ss to 83.9 mV only, lowered the gate crossing to 0.58 V and the lowest common source to 0.245 V, raised the delay to 33.5 ps and the common-mode ripple to 19.0 mVpp, so it was not kept. The loss of 3 to 6 % of eye is the price of holding the tail, and it stays.

## Run

`signoff sim signoff/bastap.toml lane_chosen --corner ss --out build/runs/lane_ss` on 36edb02, and `benches/lane.py --codes 1,22,9 --trim 70` in the environment that signoff gives it at ss with the inverter stage (build/runs/lane_ss_base) and with the stronger stack (build/runs/lane_ss_L) put into the lane's cells. The driver figures of the stronger stack come from a study deck of the driver bench at ss (not kept). All are transistors.
