# Gate kick of a tail unit switched at its source

## What failed

With each tail unit switched at its source and its gate held on VB through 10 kΩ·rscale per unit, the driver bench's tap write case at ss left the pad at 91.1 % of its final swing after the main DAC's major carry (main 15 to 16, with pre 1 and post 9). The former gate-switched DAC had fallen to 1.1 % in the same case, so the switch at the source did most of the work, but the margin to the 90 % row was too small to hold at other corners.

## Cause

While a unit is off, its source floats up until the tail device stops conducting, a few tenths of a volt under VB. When its code switch closes, the source falls to the switch's drop and the device's channel forms again. The charge of that channel is taken through the device's gate-to-source capacitance from its own 24 fF gate capacitor, which refills from VB only through the gate resistor. Sixteen units turning on at once dip their gates by several millivolts for a few hundred picoseconds, and the tail current with them.

## Fix

The gate resistor was lowered to 2 kΩ·rscale per unit, which refills the gate within about one UI (48 ps with 24 fF) and shares the kick with the whole VB line. Across the major carry the fifteen units that turn off push their gates up by about as much as the sixteen that turn on pull theirs down, so on the shared line the kicks largely cancel. A lower resistor shares the kick better but lets each data edge reach VB, so the resistor sets the balance between the write dip and the gate ripple:

| Gate resistor per unit | Lowest swing after the major carry | Settling to 2 % | VB ripple (mV) | Tail gate ripple over a UI (mV) |
|---|---|---|---|---|
| 10 kΩ | 91.1 % | 0.45 ns | 0.94 | 0.98 |
| 5 kΩ | 93.6 % | 0.29 ns | 1.15 | 1.02 |
| 2 kΩ (kept) | 97.7 % | 0.13 ns | 1.55 | 1.16 |
| 500 Ω | 99.5 % | 0 | 2.20 | 1.29 |
| none, gate on VB | 99.5 % | 0 | 2.39 | not read, no gate node |

The former DAC gave 0.58 mV of VB ripple and 1.04 mV of tail gate ripple over a UI in the same runs. The move from the tt to the ss taps stayed at 99 % or more in every row.

## Run

Copies of the driver bench's deck at ss with wires single (transistors), with the tail_unit and bias cells edited for each row and run with plain ngspice, one thread each (study decks in the build folder, not kept). Their tap write case skipped one more UI after the write than the kept one. The 2 kΩ row is repeated exactly by `signoff sim signoff/bastap.toml driver --corner ss --out build/runs/drv_ss` on revision 6e3e15a.
