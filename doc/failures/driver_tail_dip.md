# Tail collapse while the driver switches

## What failed

In the first predriver the output stage had equal pmos and nmos (10 fins each). At every data edge the main common source (TAIL_MAIN) fell from its static 0.39 V to 0.08 V for about 5 ps at tt, and the post common source to 0.05 V. The tail devices left saturation at each edge, so the tail current and the common mode of the pad dropped with them.

## Cause

The complementary gates crossed near mid-rail. For a moment both devices of the pair were half on with about 0.35 V on their gates, and the common source had to follow the gates down to keep the tail current flowing.

## Fix

The output stage of predrv was made pmos heavy, so each rising gate edge is faster than the falling one and the two gates cross high. With 18 pmos and 12 nmos fins the transient minimum is 0.16 V at tt and 0.15 V at ss, and the static common source is unchanged. A stronger skew (16 and 6 fins) raised the minimum further but narrowed a single-UI pulse on the falling gate, so it was not kept.

## Run

The driver bench (benches/driver.sp) on the schematic netlists at tt, which prints vtail_min_v.
