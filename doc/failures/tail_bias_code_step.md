# Tail bias disturbed by a code change

## What failed

Writing the three tap settings of the lane in one transient, with the codes changed between windows, would not meet the 1 % settling check. In a transient of the driver alone, when the codes stepped from pre 2, main 20, post 8 to pre 0, main 22, post 10, VB fell by 7 mV and took about 8 ns to return within 1 mV. The tail current of the whole driver moved by several percent over that time.

## Cause

A tail unit that is switched on connects its gate node, which sat at VSS, to VB. The charge of the new gates is taken from the 200 fF filter capacitor of the bias line, and VB then recovers through the 10 kΩ filter resistor with a time constant of about 2.5 ns.

## Fix

The lane runs each tap setting in its own transient, which starts from the operating point at that setting. This costs one start-up (about 5 ns of simulated time) per setting, which is less than the settling time after a code change. A code change in the field disturbs the eye for about 8 ns, which the bring-up sequence must wait out after it writes the taps.

## Run

A transient of ffe_driver with the channel and far end at tt, codes stepped at 2 ns and 8 ns, with VB and the supply currents averaged over 0.5 to 2 ns windows. The deck was a one-off study deck in the build folder and is not kept.
