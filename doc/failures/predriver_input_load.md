# Isolated bit lost behind the predriver input

## What failed

With main at code 31 at ss and the wire loads doubled, an isolated one on MAIN reached only -0.02 V of differential output against +0.19 V for a long run, so the bit was lost.

## Cause

The predriver then had two stages, and its input stage (3 pmos and 3 nmos fins) was repeated in each of the eight main units. That put 48 fins, about 3 fF, on the MAIN line in addition to its 4 fF of doubled tap line. The 4-fin inverter that stands in for the selector got MAIN to only 0.45 V within one UI.

## Fix

The predriver became a three-stage chain with a 2-fin input stage (2 fF for the eight main units), and its OUT is taken from the INB chain, so the taps keep their polarity. At ss with wires doubled the isolated bit now peaks at 0.194 V against 0.195 V for a long run.

## Run

The driver bench (benches/driver.sp) on the schematic netlists at ss with `--at wscale=2`, from the tran run at main code 31.
