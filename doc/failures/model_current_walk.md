# Tail current sweep in gmin stepping at every code

## What failed

The dc sweep of each tap's tail code fell back to dynamic gmin stepping at every code, about 1.2 CPU s a point, so the three sweeps cost 43 to 55 CPU s of a model bench run. Stepping the code bits in ramps of 1/8 or 1/32 code still fell back at 14 to 20 of the main tap's 31 steps at tt.

## Cause

Newton's method does not get from one code's operating point to the next when a tail unit's code input crosses its inverter's threshold in a step of more than about 25 mV, and a binary code step switches several tail segments at once, some on and some off. In the ramps, the failures sat at the points where a bit crossed VDD/2, and most where bits turned off as others turned on. A decoder whose level had a slope in the swept voltage made it worse: ngspice takes the first iterate of a new point along that slope, and at a corner of the ramp it pushed the bit along the wrong segment, which gave 18 fallbacks in the main sweep at tt against 1 for the same ramp without the slope.

## Fix

The sweep walks the codes in Gray order, so one bit changes from a code to the next, and moves that bit over twelve points: in one point to 35 % of VDD, in ten points of about 20 mV to 65 %, and in one point to the rail. The decoder rounds the swept voltage to its point, so its level has no slope. The main sweep then falls back once or twice a corner, and the three sweeps take 7 to 12 CPU s. A point that Newton reaches from its neighbour converges less tightly than one that gmin stepping finds, which left the table 0.04 % off at ss (against a run with reltol 1e-6), so the first two sweeps of a tap run with reltol 1e-4, which brings every code within 0.006 % of the former table.

## Runs

The decks of `signoff sim signoff/bastap.toml model --corner CORNER --out build/runs/b0_model_CORNER` (revision 3c7d29a), changed by hand and run with plain ngspice on the same corner files (not kept), then the model bench runs of revision 441b35e in build/runs/b1_model_CORNER.
