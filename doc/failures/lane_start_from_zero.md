# Lane bias kicked at a start from zero

## What failed

The lane started with `uic`, and the driver's and the channel's node voltages were set with .ic from an operating point of the driver taken just before. VB still rose from its settled 353 mV to 376 mV within the first 50 ps at tt, and it returned with a time constant of about 3 ns. Over the compared window the far-end termination's current fell by 5.3 %, so the 1 % settling check failed.

## Cause

With `uic` only the named nodes start at their .ic values. The internal nodes of the BSIM-CMG devices and every node of the clock, serializer and ffe_delay start at zero, so the first time step drove the predriver outputs above VDD and moved the pair's common source. The gate-drain capacitance of the tail devices carried that step onto the tail gates and VB. The lossless T lines of the channel also start with 1.05 ns of zero waves unless their IC is given.

## Fix

The lane takes the operating point of the whole deck and starts its transient from it. `.options rshunt=1e9` gives the dividers' and flip-flops' dynamic nodes a DC path, so the operating point converges by gmin stepping. At tt VB then stays within 0.1 mV of 353.3 mV over the first 2 ns, and the termination's current, averaged over 50 ps, within 0.9 % of 3.708 mA.

## Run

benches/lane.py at tt with codes pre 2, main 20, post 8 and VB saved as an extra vector, first with the .ic start and then from the operating point (2.5 ns).
