# Tail bias disturbed by a code change

## What failed

Writing the three tap settings of the lane in one transient, with the codes changed between windows, would not meet the 1 % settling check. In a transient of the driver alone, when the codes stepped from pre 2, main 20, post 8 to pre 0, main 22, post 10, VB fell by 7 mV and took about 8 ns to return within 1 mV. The tail current of the whole driver moved by several percent over that time. The driver of that run had a 10 kΩ bias filter and no capacitors on the tail gates.

## Cause

A tail unit that is switched on connects its gate node, which sat at VSS, to VB. The charge of the new gates is taken from the 200 fF filter capacitor of the bias line, and VB then recovers through the filter resistor (10 kΩ at the time) with a time constant of about 2.5 ns.

## Fix

The lane runs each tap setting in its own transient, which starts from the operating point of the whole lane at that setting, so no code changes inside a lane run.

## Later design

The 8 ns above no longer holds. Every tail unit now carries 24 fF·cscale on its gate (failure note Tail gate ripple behind the code switch) and the bias filter is 5 kΩ·rscale with 200 fF·cscale (failure note Slow bias settling after the tail gate capacitors). A unit that turns on now charges its 24 fF from VB, so a code change pulls VB much further down and takes much longer to settle.

A study run on revision 7767260 measured it at every corner. The decks hold ffe_driver alone with static data (MAIN high, PRE and POST low, each through the driver bench's 4-fin inverter and 50 Ω), the pad leads and the 50 Ω line to VDD a side, and IREF at 50 µA. Each starts from the operating point at the old codes, steps the codes at 2 ns with 10 ps edges and runs 200 ns. The output is TXP − TXN, taken against its mean over the last 5 ns.

| Code change, study run (transistors) | Corner | VB before / lowest (V) | Lowest output, of its final value | Output back above 90 % after | Output within 1 % after |
|---|---|---|---|---|---|
| Main 15 to 16 (the major carry), pre and post 0 | tt | 0.353 / 0.135 | 0.5 % | 14.3 ns | 24.3 ns |
| | ss | 0.363 / 0.141 | 1.9 % | 16.7 ns | 29.4 ns |
| | ff | 0.342 / 0.129 | 0.2 % | 12.0 ns | 20.0 ns |
| Pre 1, main 22, post 9 to pre 2, main 21, post 9 | tt | 0.353 / 0.326 | 72.6 % | 7.9 ns | 24.4 ns |
| | ss | 0.363 / 0.333 | 78.8 % | 7.5 ns | 28.4 ns |
| | ff | 0.342 / 0.316 | 66.5 % | 7.4 ns | 20.6 ns |

At the major carry the fifteen units of bits 0 to 3 turn off at once while the sixteen of bit 4 start with their gates at VSS, so the output nearly vanishes until VB has charged them. The design review measured the same effect (Design review, Review of the trained slice, T3): at ss the major carry pulled VB from 0.363 to 0.193 V and kept the output under 90 % of its swing for 20.7 ns, and the retune dipped to 79 % for 7.6 ns. It gives 21 to 38 ns for a tap code step to settle (T9), against the 8 ns above.

The bring-up waits 64 WCK cycles (82 ns) after it applies the taps, which covers these times. A tap write in MISSION has no such wait, and at the major carry the output stays under 90 % of its swing for 12 to 17 ns, 300 to 420 UI, in the study run. The architecture asks that an off unit's gate network be held precharged, or that VB be driven from a low impedance, so that the output never falls below 90 % of its final swing.

## Fix of the later design

Each tail unit is now switched at its source, so its gate and its 24 fF stay on VB while it is off, and a write draws no charge from VB. The driver bench writes the major carry and the move from the tt to the ss taps under PRBS7 at every corner, and the project's row driver_code_step_swing holds the lowest swing after a write at 90 % (FFE output driver page, Tap writes, with its runs). The same writes on the former cells fall to about 1 % and 62 to 68 % of the swing there.

## Run

A transient of ffe_driver with the channel and far end at tt, codes stepped at 2 ns and 8 ns, with VB and the supply currents averaged over 0.5 to 2 ns windows. The deck was a one-off study deck in the build folder and is not kept.

The study run of the later design used decks built from the driver bench's own deck (`signoff sim signoff/bastap.toml driver --corner tt --at wscale=1 --out build/runs/pg_driver_tt`), with the corner's models, supply, temperature and R and C scales set by hand, and ran them with plain ngspice, one thread each, about 20 CPU s a deck (build/pg/codestep, not kept).
