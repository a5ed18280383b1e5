#!/usr/bin/env python3
"""Design-review run table"""

import re
import sys
from pathlib import Path

RUNS = [("tt", False), ("ss", False), ("ff", False), ("tt", True), ("ss", True), ("ff", True)]
LANE_RUNS = [("tt", False), ("ss", False), ("ff", False), ("ss", True)]
LIMIT_PS = 15.0
STUDIES = [
    ("crossing", "Finding 1: E and O into ffe_delay",
     ["e_setup_ps", "o_setup_ps", "l1e_setup_ps", "l1o_setup_ps", "entry_setup_ps", "entry_hold_ps", "order_errors"],
     RUNS),
    ("mux_settle", "Finding 2: mux2_tspc slots against the next capture edge",
     ["a_settle_ps", "b_settle_ps", "a_margin_ps", "b_margin_ps", "order_errors"], RUNS),
    ("lane", "Finding 3: rank 0 margins in the lane",
     ["rank0_setup_ps", "rank0_hold_ps", "errors", "bits"], LANE_RUNS),
]
MARGINS = {"e_setup_ps", "o_setup_ps", "l1e_setup_ps", "l1o_setup_ps", "entry_setup_ps", "entry_hold_ps",
           "a_margin_ps", "b_margin_ps", "rank0_setup_ps", "rank0_hold_ps"}
UNREADABLE = "unreadable"
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def label(corner, doubled):
    return f"{corner}, wires doubled" if doubled else corner


def read_figures(path, bench, corner, doubled):
    # Read a summary line of signoff sim, or the name = value lines of a command log
    if not path.is_file():
        raise ValueError(f"no output at {path}")
    text = path.read_text(errors="replace")
    summary = re.compile(re.escape(f"{bench} {corner}") + (r" wscale=2(\.0)?" if doubled else "") + ":(.*)$")
    for line in text.splitlines():
        match = summary.match(line)
        if match:
            figures = {}
            for item in match.group(match.lastindex).split(","):
                name, equals, value = item.strip().partition("=")
                if not equals:
                    raise ValueError(f"unreadable summary in {path}: {line.strip()}")
                try:
                    figures[name] = float(value)
                except ValueError:
                    figures[name] = UNREADABLE
            return figures
    figures = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not figures:
        raise ValueError(f"{path} holds no figures for {bench} at {label(corner, doubled)} (the run failed; see its log)")
    return figures


def study_table(folder, bench, title, names, runs=RUNS):
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - run"] + [f"     - {name}" for name in names]
    misses = []
    for corner, doubled in runs:
        run = label(corner, doubled)
        path = folder / f"{bench}.{corner}{'_wscale_2' if doubled else ''}.txt"
        lines.append(f"   * - {run}")
        try:
            figures = read_figures(path, bench, corner, doubled)
        except ValueError as error:
            lines += ["     - not run"] * len(names)
            misses.append(f"{run}: {error}")
            continue
        for name in names:
            value = figures.get(name)
            if value is None or value == UNREADABLE:
                lines.append("     - not printed" if value is None else "     - unreadable")
                misses.append(f"{run}: {name} {'not printed' if value is None else 'unreadable'}")
                continue
            lines.append(f"     - {value:.4g}")
            if name in MARGINS and value < LIMIT_PS:
                misses.append(f"{name} = {value:.3g} ps at {run}")
    lines.append("")
    if misses:
        lines.append("Listed misses: " + "; ".join(misses) + ".")
    else:
        lines.append(f"Every margin is at least {LIMIT_PS:g} ps.")
    return lines + [""], misses


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/review")
    output = Path(argv[2]) if len(argv) > 2 else Path("doc/review_runs.rst")
    lines = [".. Written by scripts/review_table.py from the outputs in build/review (make review).", ""]
    total = 0
    for bench, title, names, runs in STUDIES:
        print(f"review: {bench}", flush=True)
        table, misses = study_table(folder, bench, title, names, runs)
        lines += table
        total += len(misses)
    output.write_text("\n".join(lines))
    print(f"review: wrote {output} with {total} listed misses")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
