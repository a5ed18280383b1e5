#!/usr/bin/env python3
"""Design-review run table"""

import re
import sys
from pathlib import Path

STUDIES = [
    ("crossing", "Finding 1: entry of E and O into ffe_delay"),
    ("mux_settle", "Finding 2: mux2_tspc slot settling against the next capture edge"),
    ("lane", "Finding 3: rank 0 margins in the lane"),
]
RUNS = ["tt", "ss", "ff", "ss_wscale_2"]
MARGIN_LIMIT_PS = 15.0
FIGURE = re.compile(r"^(\w+) (\w+)(?: wscale=2)?: (.*)$")


def read_run(path):
    # Take the figures from the bench's summary line, as signoff sim printed it
    if not path.is_file():
        return None, f"no run output at {path}"
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and "=" in match.group(3):
            figures = {}
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    return None, f"unreadable figure '{item}' in {path}"
            return figures, None
    return None, f"no figures in {path} (the run failed; see its log)"


def table(study, title, folder, wanted):
    lines = [title, "~" * len(title), ""]
    results = {run: read_run(folder / f"{study}.{run}.txt") for run in RUNS}
    names = wanted or sorted({name for figures, _ in results.values() if figures for name in figures})
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - run"]
    lines += [f"     - {name}" for name in names]
    misses = []
    for run in RUNS:
        figures, problem = results[run]
        lines.append(f"   * - {run.replace('_wscale_2', ', wires doubled')}")
        for name in names:
            if figures is None:
                lines.append("     - failed")
                continue
            value = figures.get(name)
            lines.append("     - " + ("not printed" if value is None else f"{value:.4g}"))
            if value is not None and name.endswith("margin_ps") or name in ("rank0_setup_ps", "rank0_hold_ps", "entry_setup_ps", "entry_hold_ps"):
                if value is not None and value < MARGIN_LIMIT_PS:
                    misses.append(f"{name} = {value:.3g} ps at {run}")
        if problem:
            misses.append(f"{run}: {problem}")
    lines.append("")
    if misses:
        lines += ["Listed misses (under 15 ps, or a run that failed): " + "; ".join(misses) + ".", ""]
    else:
        lines += ["Every margin is at least 15 ps.", ""]
    return lines


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/review")
    output = Path(argv[2] if len(argv) > 2 else "doc/review_runs.rst")
    wanted = {
        "crossing": ["entry_setup_ps", "entry_hold_ps", "e_setup_ps", "o_setup_ps"],
        "mux_settle": ["a_settle_ps", "b_settle_ps", "a_margin_ps", "b_margin_ps"],
        "lane": ["rank0_setup_ps", "rank0_hold_ps", "errors", "eye_height_mv"],
    }
    lines = [".. Written by scripts/review_table.py from the runs of make review; do not edit by hand.", ""]
    for study, title in STUDIES:
        print(f"review: {study}", flush=True)
        lines += table(study, title, folder, wanted.get(study))
    output.write_text("\n".join(lines))
    print(f"review: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
