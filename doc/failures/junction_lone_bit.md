# Lone bit lost at ss with doubled wires after the junctions

## What failed

With the junctions on and the former sizes (192-fin pairs, 2, 6 and 18/12-fin predriver), the isolated one on MAIN in the driver bench's main-31 transient no longer reached the pad at ss with wires doubled. Its differential peak was 0.016 of the settled swing, against 1.00 without junctions (doc/failures/predriver_input_load.md). At ss with normal wires it still reached 1.04.

## Cause

The 4-fin inverter that stands in for the selector brings MAIN to only 0.48 V within one UI there, and the junctions on every predriver stage slowed the chain enough that the short pulse died in it. The gate of the pair fell to 0.58 V instead of 0.10 V.

## Fix

The new predriver (2, 4 and 12/7 fins for 96-fin pairs) brings the lone bit back to 1.01 of the settled swing at ss, and to 0.58 at ss with wires doubled. Stages of 1 and 3 fins, 3 and 6 fins, a fixed input stage of 4 to 8 fins, and nmos output devices of 6 to 10 fins were tried. None passed the lone bit fully at ss with doubled wires without lowering the transient common source below 0.146 V at ss, so the bit stays short of a full swing in that case. The lane at ss with doubled wires already fails on the rank 3 crossing, and the bench's selector stand-in is weaker than sel2's 8-fin output stage.

The shortfall at ss with doubled wires came from that stand-in. Behind a real sel2, which the bench now uses, the lone bit reaches 0.980 of the settled level there with the same predriver (doc/failures/driver_bench_tap_source.md).

## Run

Copies of the driver bench's deck with the predriver fins edited, each adding `meas tran iso_peak max vd from=250p to=420p` to the main-31 transient and dividing by the settled swing (study decks in the build folder, not kept), at ss with wscale 1 and 2.
