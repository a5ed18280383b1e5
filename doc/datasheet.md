# bastap datasheet

## Power budget

<!-- power budget: written by scripts/power_budget.py (make power) -->
| Block | Bench | Power (µW) | Energy (fJ/bit) | Share of the total |
|---|---|---|---|---|
| Clock buffer and duty trim (ckbuf, dcc_trim) | clkgen | 443.8 | 17.75 | 5.2 % |
| ck_delay | ffe_delay | 324.7 | 12.99 | 3.8 % |
| Divider (four div2_tspc) | clkgen | 120.2 | 4.81 | 1.4 % |
| Serializer (mux2_latch, mux2_tspc) | serializer | 147.6 | 5.90 | 1.7 % |
| Latches and selectors (seven latch_hr, four sel2) | ffe_delay | 483.7 | 19.35 | 5.7 % |
| Predrivers and tail DAC code inverters | driver | 711.8 | 28.47 | 8.3 % |
| Bias reference (IREF, 50 µA) | driver | 35.0 | 1.40 | 0.4 % |
| Tails, share through the on-chip 50 Ω termination | driver | 2762.5 | 110.50 | 32.4 % |
| Tails, share through the far-end 50 Ω termination | driver | 2762.5 | 110.50 | 32.4 % |
| Duty detector (duty_rc, strongarm) | detector | 4.8 | 0.19 | 0.1 % |
| Logic (bastap_logic) | OpenROAD power report | 742.3 | 29.69 | 8.7 % |
| Total | | 8539.0 | 341.56 | 100 % |

Every block but the logic is a transistor figure (schematic netlists of the leaf cells, no layout) from a block bench at tt, `signoff sim signoff/bastap.toml BENCH --corner tt --at wscale=1 --out build/power/BENCH` for BENCH in clkgen, detector, driver, ffe_delay, serializer. They ran on revision bb35b1e with uncommitted changes. Energy is power over 25 Gb/s. The logic's figure is the OpenROAD flow's power report, read from build/power_inputs/logic_power.txt (power_uw of the typical-library timing run in build/flow_u25/sta_typical.log, vectorless).

The blocks that the lane's energy counts (all but the logic) add up to 7796.6 µW, or 0.3119 pJ/bit, against the lane's energy_pj of 0.3005 pJ/bit in build/plots_lane_tt/spec/lane/tt_wscale_1.0/command.log, a difference of +3.8 %.

The far-end termination carries 32.4 % of the total (35.4 % of what the lane counts), because the lane's energy includes the far-end receiver's supply. The split of the tail current is that of the driver bench, whose 50 Ω line ends at the pad, so in the lane the channel's resistance moves a little of it to the on-chip termination. The serializer bench carries its own 5-bit word codes, not PRBS7.

You can rerun the benches and the table with `make power LANE_RUN=FOLDER LOGIC_POWER=FILE`, or the table alone with `make power_table`.
<!-- end of power budget -->
