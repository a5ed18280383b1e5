# StrongARM decision depended on the latch state

## What failed

In the duty bench the StrongARM's trip point, taken from its decisions on settled inputs, came out between -4.0 and -3.1 mV in the SWAP-clear lock of a seed and between +1.1 and +2.3 mV in the SWAP-set lock of the same seed. A comparator with a fixed offset cannot give both.

## Cause

The NAND SR latch hung directly on the StrongARM outputs. The latch state sets which NAND input sees Miller coupling to a switching output, so OUTP and OUTN carried unequal loads that followed the last decision. The comparator favoured its previous decision by about 5 mV, which in the loop acts as a dead band of several trim codes.

## Fix

Both outputs now drive an equal 2-fin inverter, and a NOR SR latch sits behind the inverters. The duty bench stops with an error whenever one trip point cannot explain every decision of a seed.

## Run that showed it

The duty bench at tt, seeds 1 and 2, with the first strongarm cell.
