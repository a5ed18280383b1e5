# Duty trim step spread between ss and ff

## What failed

The first duty trim loaded the outputs of plain skewed inverters (weak pmos, strong nmos) with the switched capacitors. Its step at ss came out four to five times its step at ff, so no capacitor size gave both a range of ±6 ps of UI mismatch at ff and a step of at most 0.4 ps at ss. With 1 pmos fin against 6 nmos fins the ss span was 82 ps against 16 ps at ff, and with 4 against 16 fins it was 17 ps against 5.6 ps.

## Cause

The trim moves one edge of a skewed node by the extra charge over the pull-up current. At ss (0.665 V, 125 °C) the pmos current falls much further than the nmos current, and the trimmed edges become slow enough to interact with the next stage's switching point. The capacitor spread (cscale 1.1 against 0.9) adds another factor of 1.22.

## Fix

The two skewed stages of each phase now pull up through an ideal resistor of 6 kΩ·rscale behind an 8-fin pmos, so the trimmed edge is set mostly by the resistor and the capacitors. The remaining spread between ss and ff is about 2.8 with real switches, which is still more than the 2.1 that both aims need, so the capacitors were sized for the ss step and the ff range is reported short.

## Run that showed it

Exploratory ngspice decks of the buffer chain with ideal trim capacitors at ss and ff, run through the development signoff configuration and not kept in the project. The current figures come from the dcc_range bench.

## Later design

With junction areas on every device the 6 kΩ stage no longer settled within a half period at ss, so the skewed stages now pull up through 3 kΩ·rscale behind a 16-fin pmos (failure note Clock buffer rise too slow at ss with the junctions). The trim is measured at CKD since ck_delay was added, and its range at ff is still short of ±8 ps (signoff/pending, dcc_trim_range_ff).
