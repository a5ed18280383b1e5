# Model misses the lone-bit narrowing with doubled wires

## What failed

At ss with every wire load doubled, the model gave an eye of 88.64 mV at pre 1, main 22, post 9, and the transistor lane gave 71.62 mV at the same codes with TRIM at code 64, so the model read 23.7 % high against a limit of 20 %. With normal wires the model read 7.3 % high at the same codes (90.02 mV in build/runs/pul_model_ss against 83.88 mV in build/runs/agr_ss1).

## Cause

The loss sits in the lone bits. The table gives the far end at the lane's decision phase by the pattern of the bit and its neighbours (mean over the bits of the window, and the worst bit).

| Pattern | Lane, wires at 1 | Lane, wires doubled | Model, wires doubled |
|---|---|---|---|
| Lone 1 (010), mean and lowest (mV) | 45.9, 39.8 | 42.5, 34.8 | 47.6, 43.2 |
| Run of ones (111), mean (mV) | 58.9 | 58.9 | 53.5 |

With doubled wires a lone bit on a tap line reaches only 0.77 to 0.81 of the line's swing, because the sel2 output stage drives the doubled tap wire and the predriver input. The predriver restores the full swing, but the crossing of the next edge comes early, and the lone bit leaves the predriver narrower. The edge that ends a one-UI run came early by 3.7 to 3.9 ps at the predriver outputs with doubled wires and by 0.8 to 0.9 ps with normal wires, and an edge after a longer run moved by 0.3 ps at most. This is a shift in time at full swing, not a smaller pulse, so no sum of one pulse shape can give both the lone bit and the run. The model summed the lone pulse into its step response, so it read the lone bits about right but a run of three ones 9 % short, and with it the tail of intersymbol interference that closes the lane's eye.

Doubling the wires of the delay stage alone (latch_hr, sel2, the latch and tap wires) cost 7.9 mV of the lane's eye, doubling those of the driver alone 1.0 mV, and doubling all of them 12.3 mV.

## Fix

The model bench now pulses each tap with a run of 8 UI, whose response is a whole step less the same step 8 UI later, and the model sums those runs into its step responses. It also pulses a lone bit on each tap and takes the lone shift from the widths of the lone bit and of the run at the predriver output, and the model moves every edge that ends a one-UI run by that shift. At ss with doubled wires the model then gives 76.12 mV at pre 1, main 22, post 9 (6.3 % above the lane), and it chooses pre 1, main 21, post 10, where it gives 84.72 mV against 81.52 mV from the lane (3.9 %). The model page gives the attempts in its section Agreement with doubled wires.

## Run

The lanes are `benches/lane.py --codes PRE,MAIN,POST --trim 64` with probes on the tap lines, predriver outputs and pad, under the environment that signoff gives the lane at ss (its header and cells), with wscale 2 in the header or on one group of wires in a copy of the netlists (build/runs/agr_ss1, agr_ss2, agr_split_delay, agr_split_driver, agr_split_clock and agr_a3_lane_ss2_1_21_10), on revision bbabfd6 with the changes of this work. The models are `signoff sim signoff/bastap.toml model --corner ss --at wscale=2 --out build/runs/agr_model_ss2` before the fix and `--out build/runs/agr_final_model_ss2` after it. All of them are transistor runs of the schematic netlists, except the model's eye, which comes from the real-number model on parameters from such runs.
