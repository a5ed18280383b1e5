# Lone bit lost behind the driver bench's tap source

## What failed

In the main-31 case of the driver bench at ss with wires doubled, the isolated one on MAIN peaked at 0.576 of the settled level of the run of ones that follows it (TXP − TXN of 0.109 V against 0.189 V). With normal wires it reached 1.007. The bench then drove every tap through 50 Ω and a 4-fin inverter that stood in for sel2.

## Cause

The swing was lost at the tap node and then in the predriver chain that MAIN drives. The table gives the extreme that each node reached during the lone bit as a fraction of its settled swing, from a copy of the bench's main-31 transient at ss.

| Node | Wires at 1 | Wires doubled |
|---|---|---|
| MAIN (rising) | 0.87 | 0.71 (0.47 V) |
| MAINB (falling) | 0.96 | 0.85 |
| STAGE1 of the main predriver (falling) | 0.98 | 0.77 |
| STAGE2 (rising) | 0.98 | 0.74 |
| GATE_MAINN, OUTB of the predriver (falling) | 1.00 | 0.32 (0.45 V) |
| STAGE1B (rising) | 1.00 | 0.91 |
| STAGE2B (falling) | 1.01 | 0.99 |
| GATE_MAINP, OUT of the predriver (rising) | 1.03 | 1.03 |
| TXP − TXN, from the low level | 1.00 | 0.79 |

The stand-in's 4-fin pmos behind 50 Ω could not lift MAIN past 0.47 V within one UI against the doubled tap line (4 fF) and the predriver input (4.3 fF). Each stage of the IN chain lost more of the short pulse, and the 7-fin nmos of the output stage, which is the weak side of the pmos-heavy stage, left GATE_MAINN at 0.45 V. The INB chain started from the faster falling MAINB and brought GATE_MAINP to the rail, so both pair devices conducted and the pad moved only part way. Note that the open figure of 0.58 is the peak of TXP − TXN over the settled level, which from the low level is 0.79 of the swing.

## Fix

The driver bench now drives each tap from a real sel2 cell, clocked by a half-rate bench clock with 15 ps edges through 50 Ω, whose inputs are fed as latch outputs through 16-fin inverters (FFE driver page, Testbench). Its 8-fin output stage lifts MAIN to 0.580 V (0.87) within the lone UI at ss with wires doubled, and GATE_MAINN falls to 0.005 V. The bench prints the ratio as lone_bit_swing_ratio:

| Source | tt | ss | ff | tt, wires doubled | ss, wires doubled | ff, wires doubled |
|---|---|---|---|---|---|---|
| 4-fin stand-in | 1.035 | 1.007 | 1.053 | 1.028 | 0.576 | 1.043 |
| sel2 | 1.019 | 0.990 | 1.038 | 1.014 | 0.980 | 1.030 |

The predriver was not changed. The real selector also moves its rising and falling tap edges closer together, so the pair gates cross at about 0.40 V instead of 0.46 V at ss and the common source dips to 0.112 V instead of 0.149 V (vtail_min_v). The stand-in's slow rising edge had kept that dip shallow.

## Run

Before the fix, the driver bench on revision 3621b57 (`signoff sim signoff/bastap.toml driver --corner ss --at wscale=2 --out build/runs/drv_before_ss_w2`, transistors), and copies of that bench's deck at each corner with the ratio added (study decks in the build folder, not kept). The node fractions come from the main-31 transient alone, cut from the bench's deck before and after the fix, at ss with wscale 1 and 2. After the fix, the bench with the changes of this fix, `signoff sim signoff/bastap.toml driver --corner CORNER --out build/runs/drv_CORNER` at tt, ss and ff (each also with wires doubled), and `--corner ss --at wscale=2 --out build/runs/drv_ss_w2`.
