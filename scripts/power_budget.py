#!/usr/bin/env python3
"""Power budget at tt"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BIT_RATE = 25e9
START_MARKER = "<!-- power budget: written by scripts/power_budget.py (make power) -->"
END_MARKER = "<!-- end of power budget -->"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOGIC = "logic"


@dataclass(frozen=True)
class Block:
    name: str
    bench: str
    figure: str
    far_end: bool = False


# Blocks in signal order, each with the bench and figure that give its supply power
BLOCKS = [
    Block("Clock buffer and duty trim (ckbuf, dcc_trim)", "clkgen", "ckbuf_power_uw"),
    Block("ck_delay", "ffe_delay", "ck_delay_power_uw"),
    Block("Divider (four div2_tspc)", "clkgen", "divider_power_uw"),
    Block("Serializer (mux2_latch, mux2_tspc)", "serializer", "serializer_uw"),
    Block("Latches and selectors (seven latch_hr, four sel2)", "ffe_delay", "latch_selector_power_uw"),
    Block("Predrivers and tail DAC code inverters", "driver", "predriver_power_uw"),
    Block("Bias reference (IREF, 50 µA)", "driver", "bias_power_uw"),
    Block("Tails, share through the on-chip 50 Ω termination", "driver", "termination_power_uw"),
    Block("Tails, share through the far-end 50 Ω termination", "driver", "line_power_uw", far_end=True),
    Block("Duty detector (duty_rc, strongarm)", "detector", "detector_power_uw"),
    Block("Logic (bastap_logic)", LOGIC, "logic_power_uw"),
]
BENCHES = sorted({block.bench for block in BLOCKS if block.bench != LOGIC})


class BudgetError(Exception):
    pass


def read_figure(path, name):
    # Read the one line NAME = NUMBER of a log, and refuse a missing, repeated or garbled one
    if not path.is_file():
        raise BudgetError(f"{path} is missing")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", path.read_text(errors="replace"))
    if not found:
        raise BudgetError(f"{path} prints no {name}")
    if len(found) > 1:
        raise BudgetError(f"{path} prints {name} {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise BudgetError(f"{path}: unreadable {name} = {found[0]}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BudgetError(f"{path}: {name} = {found[0]} is not finite")
    return value


def bench_log(runs, bench):
    # Find the run log of a bench at tt, with normal wires
    folder = runs / bench / "spec" / bench
    logs = [folder / name / "run.log" for name in ("tt", "tt_wscale_1.0", "tt_wscale_1")
            if (folder / name / "run.log").is_file()]
    if len(logs) != 1:
        raise BudgetError(f"expected one run log of {bench} at tt under {folder}, found {len(logs)}")
    return logs[0]


def read_blocks(runs, logic_file):
    # Collect each block's power in µW, with the log it came from
    if not logic_file.is_file():
        raise BudgetError(f"the logic's power report {logic_file} is missing (set LOGIC_POWER)")
    powers = []
    for block in BLOCKS:
        log = logic_file if block.bench == LOGIC else bench_log(runs, block.bench)
        value = read_figure(log, block.figure)
        if value <= 0:
            raise BudgetError(f"{log}: {block.figure} = {value:g} µW, a supply power must be positive")
        powers.append((block, value, log))
    return powers


def budget(powers, lane_pj):
    # Add up the blocks, and the blocks that the lane's energy counts
    total = sum(value for _, value, _ in powers)
    lane_counted = sum(value for block, value, _ in powers if block.bench != LOGIC)
    far_end = sum(value for block, value, _ in powers if block.far_end)
    lane_counted_pj = lane_counted / BIT_RATE * 1e-6 * 1e12
    return {
        "total_uw": total,
        "lane_counted_uw": lane_counted,
        "lane_counted_pj": lane_counted_pj,
        "difference_pct": (lane_counted_pj - lane_pj) / lane_pj * 100,
        "far_end_share_pct": far_end / total * 100,
        "far_end_lane_share_pct": far_end / lane_counted * 100,
    }


def femtojoules(microwatts):
    return microwatts * 1e-6 / BIT_RATE * 1e15


def section(powers, sums, lane_pj, lane_log, logic_file, runs, revision, logic_label=""):
    lines = ["| Block | Bench | Power (µW) | Energy (fJ/bit) | Share of the total |",
             "|---|---|---|---|---|"]
    for block, value, _ in powers:
        bench = "OpenROAD power report" if block.bench == LOGIC else block.bench
        lines.append(f"| {block.name} | {bench} | {value:.1f} | {femtojoules(value):.2f} | "
                     f"{value / sums['total_uw'] * 100:.1f} % |")
    lines.append(f"| Total | | {sums['total_uw']:.1f} | {femtojoules(sums['total_uw']):.2f} | 100 % |")
    lines.append("")

    if revision.endswith("-dirty"):
        where = f" They ran on revision {revision.removesuffix('-dirty')} with uncommitted changes."
    else:
        where = f" They ran on revision {revision}." if revision else ""
    source = f" ({logic_label})" if logic_label else ""
    benches = ", ".join(BENCHES)
    lines += [
        f"Every block but the logic is a transistor figure (schematic netlists of the leaf cells, no layout) "
        f"from a block bench at tt, `signoff sim signoff/bastap.toml BENCH --corner tt --at wscale=1 "
        f"--out {runs}/BENCH` for BENCH in {benches}.{where} Energy is power over 25 Gb/s. "
        f"The logic's figure is the OpenROAD flow's power report, read from {logic_file}{source}.",
        "",
        f"The blocks that the lane's energy counts (all but the logic) add up to {sums['lane_counted_uw']:.1f} µW, "
        f"or {sums['lane_counted_pj']:.4f} pJ/bit, against the lane's energy_pj of {lane_pj:.4f} pJ/bit "
        f"in {lane_log}, a difference of {sums['difference_pct']:+.1f} %.",
        "",
        f"The far-end termination carries {sums['far_end_share_pct']:.1f} % of the total "
        f"({sums['far_end_lane_share_pct']:.1f} % of what the lane counts), because the lane's energy includes "
        f"the far-end receiver's supply. The split of the tail current is that of the driver bench, whose 50 Ω "
        f"line ends at the pad, so in the lane the channel's resistance moves a little of it to the on-chip "
        f"termination. The serializer bench carries its own 5-bit word codes, not PRBS7.",
        "",
        "You can rerun the benches and the table with `make power LANE_RUN=FOLDER LOGIC_POWER=FILE`, or the "
        "table alone with `make power_table`.",
    ]
    return lines


def write_section(datasheet, lines):
    # Replace what lies between the markers, and nothing else
    if not datasheet.is_file():
        raise BudgetError(f"{datasheet} is missing")
    text = datasheet.read_text()
    document = text.split("\n")
    starts = [i for i, line in enumerate(document) if line.strip() == START_MARKER]
    ends = [i for i, line in enumerate(document) if line.strip() == END_MARKER]
    if len(starts) != 1 or len(ends) != 1:
        raise BudgetError(f"{datasheet} must hold each power budget marker exactly once "
                          f"(start {len(starts)}, end {len(ends)})")
    if ends[0] < starts[0]:
        raise BudgetError(f"the end marker of the power budget comes before its start in {datasheet}")
    document = document[:starts[0] + 1] + lines + document[ends[0]:]
    datasheet.write_text("\n".join(document))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add up the slice's supply power at tt")
    parser.add_argument("--runs", type=Path, required=True, help="folder with one signoff sim run folder a bench")
    parser.add_argument("--lane-log", type=Path, required=True, help="command.log of a lane run at tt")
    parser.add_argument("--logic-power", type=Path, required=True, help="file with logic_power_uw = NUMBER")
    parser.add_argument("--datasheet", type=Path, required=True, help="page that holds the markers")
    parser.add_argument("--revision", default="", help="revision that the benches ran on")
    parser.add_argument("--logic-label", default="", help="how the page names the run behind the logic's figure")
    args = parser.parse_args(argv)

    try:
        print(f"power_budget: reading {', '.join(BENCHES)} in {args.runs}", flush=True)
        powers = read_blocks(args.runs, args.logic_power)
        print(f"power_budget: reading energy_pj in {args.lane_log}", flush=True)
        lane_pj = read_figure(args.lane_log, "energy_pj")
        if lane_pj <= 0:
            raise BudgetError(f"{args.lane_log}: energy_pj = {lane_pj:g}, it must be positive")
        sums = budget(powers, lane_pj)
        lines = section(powers, sums, lane_pj, args.lane_log, args.logic_power, args.runs, args.revision,
                        args.logic_label)
        write_section(args.datasheet, lines)
    except BudgetError as error:
        print(f"power_budget: {error}", file=sys.stderr)
        return 1
    for block, value, _ in powers:
        print(f"power_budget: {block.figure} = {value:.1f} µW ({block.bench})")
    print(f"power_budget: {sums['lane_counted_pj']:.4f} pJ/bit against energy_pj = {lane_pj:.4f}, "
          f"{sums['difference_pct']:+.1f} %; written into {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
