# ck_delay's fall ran ahead of its rise

## What failed

One trial of the four-stage ck_delay had 12/9 fins in its second stage and 48/36 in its output stage. CKD fell 1.0 ps sooner after CK fell than it rose after CK rose at ss, 0.65 ps at tt and 0.37 ps at ff, so it took 2 ps from CKD's high-minus-low time at ss. With 12/8 and 48/34 fins the fall came 0.18 to 0.33 ps after the rise instead.

## Cause

The second stage is the smallest stage of the chain, so one fin of it moves the balance by about a picosecond at ss. Two more fins on the output stage's nmos moved it by less than 0.1 ps.

## Fix

The second stage has 13/9 fins and the output stage 48/34. The fall follows CK's fall within 0.14 ps of the rise's delay at tt, ss and ff (0.26 ps on CKB at ff).

## Runs

A scratch transient deck of the real clkgen at trim code 64 and the ffe_delay level with static E and O (build/scratch, transistors, not kept), at tt, ss and ff with wires at 1, on the cell of each size.
