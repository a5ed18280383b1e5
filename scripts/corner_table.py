#!/usr/bin/env python3
"""Crossed-corner and doubled-wire tables"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TIMING = "the 15 ps timing budget of the architecture"
CONFIG = "signoff/bastap.toml"
CROSSED_CONFIG = "corners/bastap_crossed.toml"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bastap.limits.toml"
DUTY_SEEDS = "1,2"
LANE_LOG_FIGURES = ["errors", "bits", "eye_height_mv", "eye_width_ui", "rank0_setup_ps", "rank0_hold_ps"]


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    low: float | None = None
    high: float | None = None
    source: str = ""

    @property
    def judged(self):
        return self.low is not None or self.high is not None

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        if self.high is not None:
            return f"at most {self.high:g}"
        return "reported"


@dataclass(frozen=True)
class Case:
    key: str
    title: str
    corner: str
    settings: tuple = ()
    environment: tuple = ()
    config: str = CONFIG

    def at_options(self):
        options = []
        for name, value in self.settings:
            options += ["--at", f"{name}={value:g}"]
        return options

    def command(self, bench):
        words = ["signoff sim", self.config, bench, "--corner", self.corner] + self.at_options()
        prefix = " ".join(f"{name}={value}" for name, value in self.environment)
        return (prefix + " " if prefix else "") + " ".join(words)


@dataclass
class Run:
    bench: str
    case: Case
    status: str = "ok"
    message: str = ""
    figures: dict = field(default_factory=dict)
    cpu_s: float | None = None
    revision: str = "not recorded"


# judged and reported figures of every block bench
BENCHES = {
    "clkgen": [
        Figure("wck_freq_mhz", "MHz", 780.25, 782.25, "12.5 GHz divided by 16"),
        Figure("ui_mismatch_ps_code0", "ps", None, 0, "the trim must span zero mismatch"),
        Figure("ui_mismatch_ps_code127", "ps", 0, None, "the trim must span zero mismatch"),
        Figure("ui_mismatch_ps_code64", "ps"),
        Figure("ck_duty_pct", "%"),
        Figure("ck_skew_ps", "ps"),
        Figure("wck_delay_ps", "ps"),
        Figure("clkgen_power_uw", "µW"),
    ],
    "dcc_range": [
        Figure("trim_range_up_ps", "ps", 8, None, "the ±8 ps trim range of the clock generator"),
        Figure("trim_range_down_ps", "ps", None, -8, "the ±8 ps trim range of the clock generator"),
        Figure("trim_step_min_ps", "ps", 0, None, "a monotonic trim"),
        Figure("trim_step_max_ps", "ps", None, 0.4, "the 0.4 ps trim step of the duty budget"),
        Figure("ui_mismatch_nominal_ps", "ps"),
        Figure("trim_step_mean_ps", "ps"),
    ],
    "clock_path": [
        Figure("edge_move_later_ps_max", "ps", None, 0.2, "the clock path's edge memory"),
        Figure("duty_gain_min", "", 0.8, None, "a duty gain near 1 from CKP to CKD"),
        Figure("duty_gain_max", "", None, 1.2, "a duty gain near 1 from CKP to CKD"),
        Figure("swing_share_pct_min", "%", 95, None, "every clock node at 95 % of the rail within its half period"),
        Figure("ckp_to_ck_ps_rise", "ps"),
    ],
    "serializer": [
        Figure("order_errors", "bits", None, 0, "word order"),
        Figure("bits_checked", "bits", 128, None, "bits compared by the bench"),
        Figure("rank0_setup_ps", "ps", 15, None, TIMING),
        Figure("rank0_hold_ps", "ps", 15, None, TIMING),
        Figure("serializer_uw", "µW"),
    ],
    "crossing": [
        Figure("order_errors", "bits", None, 0, "bit order into the taps"),
        Figure("l1_missed", "bits", None, 0, "every bit captured"),
        Figure("bits_compared", "bits", 48, None, "bits compared by the bench"),
        Figure("e_setup_ps", "ps", 15, None, TIMING),
        Figure("o_setup_ps", "ps", 15, None, TIMING),
        Figure("e_hold_ps", "ps", 15, None, TIMING),
        Figure("o_hold_ps", "ps", 15, None, TIMING),
        Figure("l1e_setup_ps", "ps", 15, None, TIMING),
        Figure("l1o_setup_ps", "ps", 15, None, TIMING),
        Figure("entry_setup_ps", "ps", 15, None, TIMING),
        Figure("entry_hold_ps", "ps", 15, None, TIMING),
        Figure("a_slot_setup_ps", "ps", 15, None, TIMING),
        Figure("b_slot_setup_ps", "ps", 15, None, TIMING),
        Figure("ckd_delay_ps", "ps"),
    ],
    "ffe_delay": [
        Figure("order_errors", "bits", None, 0, "tap order"),
        Figure("bits_compared", "bits", 357, None, "bits compared by the bench"),
        Figure("entry_setup_margin_ps", "ps", 15, None, TIMING),
        Figure("entry_hold_margin_ps", "ps", 15, None, TIMING),
        Figure("tap_skew_ps", "ps"),
        Figure("tap_offset_max_ps", "ps"),
        Figure("tap_jitter_ps", "ps"),
        Figure("clock_to_tap_ps", "ps"),
    ],
    "mux_settle": [
        Figure("a_margin_ps", "ps", 15, None, TIMING),
        Figure("b_margin_ps", "ps", 15, None, TIMING),
        Figure("a_settle_ps", "ps"),
        Figure("b_settle_ps", "ps"),
    ],
    "driver": [
        Figure("return_loss_db", "dB", 10, None, "the specification's return loss"),
        Figure("deemphasis_db", "dB", 8, None, "the specification's de-emphasis range"),
        Figure("swing_mvppd", "mVppd"),
        Figure("vtail_min_v", "V"),
        Figure("vtail_prbs_min_v", "V", 0.2, None, "the tail's knee, the driver_tail_min row"),
        Figure("vtail_static_v", "V"),
        Figure("code_step_min_swing_pct", "%", 90, None, "the driver_code_step_swing row"),
        Figure("code_step_settle_ns", "ns"),
        Figure("cm_ripple_mvpp", "mVpp", None, 20, "the pad's common-mode ripple aim"),
        Figure("driver_ma", "mA"),
        Figure("vb_ripple_mv", "mV"),
        Figure("tail_gate_ripple_mv", "mV"),
    ],
    "detector": [
        Figure("sign_errors", "decisions", None, 0, "the detector_sign row"),
        Figure("detector_cases", "decisions", 4, None, "cases decided by the bench"),
    ],
    "channel": [
        Figure("loss_db", "dB", 13.5, 14.5, "the specification's channel loss"),
    ],
    "word_source_check": [
        Figure("bit_errors", "bits", None, 0, "PRBS7 against the reference"),
        Figure("word_errors", "words", None, 0, "PRBS7 against the reference"),
        Figure("undecided_samples", "samples", None, 0, "every sample at a logic level"),
        Figure("bits", "bits", 256, None, "bits compared by the bench"),
        Figure("launch_delay_ps", "ps"),
        Figure("launch_delay_max_ps", "ps"),
        Figure("cell_slope_rise_ps_per_ff", "ps/fF"),
        Figure("drive_slope_rise_ps_per_ff", "ps/fF"),
        Figure("cell_edge_rise_ps", "ps"),
        Figure("drive_edge_rise_ps", "ps"),
        Figure("drive_lag_ps", "ps"),
    ],
    "duty": [
        Figure("mismatch_trimmed_ps", "ps", None, 3, "the specification's duty mismatch"),
        Figure("rail_locks", "seeds", None, 0, "no lock at a rail of the trim"),
        Figure("mismatch_untrimmed_ps", "ps"),
        Figure("pulse_width_distortion_ps", "ps"),
        Figure("clock_high_plus4_trimmed_ps", "ps", None, 3, "the 55/45 reference clock"),
        Figure("clock_high_minus4_trimmed_ps", "ps", None, 3, "the 55/45 reference clock"),
        Figure("clock_high_plus4_fail", "flag", None, 0, "the 55/45 reference clock"),
        Figure("clock_high_minus4_fail", "flag", None, 0, "the 55/45 reference clock"),
        Figure("nominal_code", "code"),
    ],
}

# corners of corners/bastap_crossed.toml
CROSSINGS = [
    Case("ss_cold", "ss, -40 °C", "ss_cold", config=CROSSED_CONFIG),
    Case("ff_hot_low", "ff, 125 °C, 0.665 V", "ff_hot_low", config=CROSSED_CONFIG),
    Case("ss_rc_low", "ss, R and C -10 %", "ss_rc_low", config=CROSSED_CONFIG),
    Case("ff_rc_high", "ff, R and C +10 %", "ff_rc_high", config=CROSSED_CONFIG),
]
IREF_CASES = [Case(f"{corner}_iref_{scale:g}", f"{corner}, IREF {'-' if scale < 1 else '+'}10 %", corner,
                   (("irefscale", scale),))
              for corner in ("tt", "ss", "ff") for scale in (0.9, 1.1)]
CORNER_BENCHES = ["clkgen", "dcc_range", "clock_path", "serializer", "crossing", "ffe_delay", "driver", "detector", "channel",
                  "word_source_check", "duty"]
WIRE_BENCHES = ["clkgen", "dcc_range", "clock_path", "serializer", "crossing", "ffe_delay", "mux_settle", "driver", "detector",
                "word_source_check"]
DUTY_ENVIRONMENT = (("DUTY_SEEDS", DUTY_SEEDS), ("DUTY_WORKERS", "2"))
ASSIGNMENT = re.compile(r"^\s*(\w+)\s*=(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corner_cases(bench):
    cases = [Case(c.key, c.title, c.corner, c.settings, DUTY_ENVIRONMENT if bench == "duty" else (), c.config)
             for c in CROSSINGS]
    return cases + IREF_CASES if bench == "driver" else cases


def wire_cases(bench):
    return [Case(f"{corner}_w{scale}", f"{corner}, wscale {scale}", corner, (("wscale", scale),))
            for corner in ("tt", "ss", "ff") for scale in (1, 2)]


def duty_wire_cases():
    # keep the 16 seeds inside two cores
    return [Case(f"{corner}_w2", f"{corner}, wscale 2", corner, (("wscale", 2),), (("DUTY_WORKERS", "2"),))
            for corner in ("tt", "ss", "ff")]


def corners_plan():
    return [(bench, case) for bench in CORNER_BENCHES for case in corner_cases(bench)]


def crossed_corners(path=ROOT / CROSSED_CONFIG):
    # Read process, supply, temperature and passives of each crossed corner
    corners = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        params = entry.get("params", {})
        corners[entry["name"]] = (entry["process"], entry["vdd"], entry["temp"], params["rscale"], params["cscale"])
    return corners


def wires_plan(with_duty):
    plan = [(bench, case) for bench in WIRE_BENCHES for case in wire_cases(bench)]
    return plan + ([("duty", case) for case in duty_wire_cases()] if with_duty else [])


# reading a run
def parse_value(text):
    # Return (low, high) of a number or of a range printed as low..high
    text = text.strip()
    if re.fullmatch(NUMBER, text):
        value = float(text)
        return value, value
    match = re.fullmatch(f"({NUMBER})\\.\\.({NUMBER})", text)
    if match:
        return float(match.group(1)), float(match.group(2))
    raise ValueError(f"unreadable value '{text}'")


def parse_label(label):
    # Split "ss temp=-40.0 wscale=2" into its corner and settings
    words = label.split()
    if not words:
        raise ValueError("empty run label")
    settings = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"unreadable run label '{label}'")
        settings[name] = float(value)
    return words[0], settings


def same_settings(printed, wanted):
    wanted = {name: float(value) for name, value in wanted}
    printed = dict(printed)
    wanted.setdefault("wscale", 1.0)
    printed.setdefault("wscale", 1.0)
    return printed.keys() == wanted.keys() and all(math.isclose(printed[k], wanted[k]) for k in wanted)


def summary_count(text, bench, case):
    # Count the summary lines that signoff printed for this run
    count = 0
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ":" not in line:
            continue
        label = line[len(bench) + 1:].partition(":")[0]
        try:
            corner, settings = parse_label(label)
        except ValueError:
            continue
        if corner == case.corner and same_settings(settings, case.settings):
            count += 1
    return count


def run_log(out, bench, case):
    # Find the log of the run folder whose name carries exactly the case's settings
    found = []
    for place in sorted((out / "spec" / bench).glob("*")):
        # Take the corner name whole, since a crossed corner's name holds underscores
        if place.name != case.corner and not place.name.startswith(case.corner + "_"):
            continue
        words = place.name[len(case.corner) + 1:].split("_") if place.name != case.corner else []
        if len(words) % 2:
            continue
        try:
            settings = {words[i]: float(words[i + 1]) for i in range(0, len(words), 2)}
        except ValueError:
            continue
        if same_settings(settings, case.settings):
            found += [path for path in (place / "run.log", place / "command.log") if path.is_file()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} run logs for {bench} at {case.title} in {out / 'spec' / bench}")
    return found[0]


def log_figures(path, names):
    # Read every value printed as NAME = VALUE for the wanted names
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in names:
            continue
        text = match.group(2).strip()
        if not re.fullmatch(NUMBER, text):
            values[match.group(1)] = None
            continue
        if match.group(1) in values and values[match.group(1)] is None:
            continue
        values.setdefault(match.group(1), []).append(float(text))
    return {name: None if found is None else (min(found), max(found)) for name, found in values.items()}


def read_run(folder, bench, case):
    run = Run(bench, case)
    log = folder / bench / f"{case.key}.log"
    cost = folder / bench / f"{case.key}.json"
    if cost.is_file():
        try:
            record = json.loads(cost.read_text())
            run.cpu_s = float(record["cpu_s"])
            exit_code = int(record["exit"])
            run.revision = str(record.get("revision", "not recorded"))
        except (ValueError, KeyError, TypeError):
            return failed(run, f"unreadable run record {cost}")
    else:
        exit_code = None
    if not log.is_file():
        return failed(run, f"no output at {log}")
    text = log.read_text(errors="replace")
    if exit_code is None:
        return failed(run, "no exit code recorded")
    if exit_code != 0:
        last = [line for line in text.splitlines()
                if line.strip() and not line.startswith("Not a sign-off")][-1:] or ["no output"]
        return failed(run, f"signoff sim exited with {exit_code}: {last[0][:300]}")
    count = summary_count(text, bench, case)
    if count != 1:
        return failed(run, f"{count} summary lines of signoff sim for {bench} at {case.title}")
    try:
        run.figures = log_figures(run_log(folder / bench / case.key, bench, case),
                                  {figure.name for figure in BENCHES[bench]})
    except (ValueError, OSError) as error:
        return failed(run, str(error))
    return run


def failed(run, message):
    run.status = "failed"
    run.message = message
    return run


# judging a figure
def worst(figure, pair):
    low, high = pair
    if figure.low is not None and figure.high is None:
        return low
    if figure.high is not None and figure.low is None:
        return high
    if figure.judged:
        return low if low - figure.low < figure.high - high else high
    return None


def margin(figure, value):
    # Distance inside the limit, negative when missed
    sides = []
    if figure.low is not None:
        sides.append(value - figure.low)
    if figure.high is not None:
        sides.append(figure.high - value)
    return min(sides)


def shortfall(figure, value):
    # Say how far a value lies outside its limit, and on which side
    word = "short" if figure.low is not None and value < figure.low else "over"
    return f"{number(-margin(figure, value))} {figure.unit} {word}"


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.2f}" if abs(value) >= 1 else f"{value:.4g}"


def judge(run, figure):
    # Return the cell text and a miss or failure message, or None
    if run.status == "failed":
        return "**FAILED**", None
    pair = run.figures.get(figure.name, "absent")
    if pair == "absent":
        return "**FAILED: not printed**", f"{figure.name} not printed"
    if pair is None:
        return "**FAILED: unreadable**", f"{figure.name} unreadable"
    if not figure.judged:
        return (number(pair[0]) if pair[0] == pair[1] else f"{number(pair[0])} to {number(pair[1])}"), None
    value = worst(figure, pair)
    room = margin(figure, value)
    if room < 0:
        return f"**{number(value)} (misses by {number(-room)})**", "miss"
    return number(value), None


# corners table
def corner_section(bench, runs):
    figures = BENCHES[bench]
    lines = [f"### {bench}", "", f"Runs made on revision {revision_text(runs)}.", "", "| Figure | Unit | Limit or aim | " + " | ".join(r.case.title for r in runs) + " |",
             "|---" * (3 + len(runs)) + "|"]
    failures, misses = [], []
    for figure in figures:
        cells = []
        for run in runs:
            text, problem = judge(run, figure)
            cells.append(text)
            if problem == "miss":
                value = worst(figure, run.figures[figure.name])
                misses.append(f"{bench} at {run.case.title}: {figure.name} = {number(value)} {figure.unit} against "
                              f"{figure.limit_text()} ({figure.source}), {shortfall(figure, value)} "
                              f"(`{run.case.command(bench)}`)")
            elif problem:
                failures.append(f"{bench} at {run.case.title}: {problem} (`{run.case.command(bench)}`)")
        lines.append(f"| {figure.name} | {figure.unit} | {figure.limit_text()} | " + " | ".join(cells) + " |")
    lines.append("| CPU s of the run | s | | " + " | ".join(
        "not recorded" if run.cpu_s is None else f"{run.cpu_s:.0f}" for run in runs) + " |")
    lines.append("")
    for run in runs:
        if run.status == "failed":
            failures.append(f"{bench} at {run.case.title}: {run.message} (`{run.case.command(bench)}`)")
    return lines, failures, misses


def judged_list(benches):
    lines = ["| Testbench | Figure | Limit or aim | Taken from |", "|---|---|---|---|"]
    for bench in benches:
        for figure in BENCHES[bench]:
            if figure.judged:
                lines.append(f"| {bench} | {figure.name} | {figure.limit_text()} {figure.unit} | {figure.source} |")
    return lines


def revision_text(runs):
    found = sorted({run.revision for run in runs})
    return " and ".join(found) if found else "not recorded"


def total_cpu(runs):
    return sum(run.cpu_s for run in runs if run.cpu_s is not None)


def corners_document(folder, only=None):
    benches = [bench for bench in CORNER_BENCHES if only is None or bench in only]
    skipped = [bench for bench in CORNER_BENCHES if bench not in benches]
    runs_by_bench = {bench: [read_run(folder, bench, case) for case in corner_cases(bench)] for bench in benches}
    every_run = [run for runs in runs_by_bench.values() for run in runs]
    corners = crossed_corners()
    lines = [
        "# Crossed corners",
        "",
        "The locked corners pair the slow process with 125 °C and the fast process with -40 °C. The specification "
        "allows 0.7 V ±5 %, -40 to 125 °C and resistors and capacitors ±10 %, so each block's shortest testbench is "
        "also run at the crossed corners below. Every figure comes from transistors (schematic netlists of the leaf "
        "cells), except the channel testbench, which holds the channel and its terminations alone. Every column is "
        "one `signoff sim` run of the testbench at the corner named.",
        "",
        f"The crossed corners are defined in the configuration {CROSSED_CONFIG}, which includes "
        f"{CONFIG} and adds four corners. It is kept outside signoff/, because CI runs every configuration "
        "in that folder. The rows of the included configuration are judged at these corners too, so a summary "
        "of `signoff sim` may name a row that misses at a crossed corner.",
        "",
        "| Crossed corner | Process | Supply (V) | Temperature (°C) | rscale and cscale | Command |",
        "|---|---|---|---|---|---|",
    ]
    for case in CROSSINGS:
        if case.corner not in corners:
            raise ValueError(f"corner {case.corner} is not in {CROSSED_CONFIG}")
        process, vdd, temp, rscale, cscale = corners[case.corner]
        passives = f"{rscale:g}" if rscale == cscale else f"{rscale:g} and {cscale:g}"
        lines.append(f"| {case.corner} ({case.title}) | {process} | {vdd:g} | {temp:g} | {passives} | "
                     f"`{case.command('BENCH')}` |")
    lines += [
        "",
        "The driver testbench also runs with its bias current scaled at the locked corners of "
        f"{CONFIG}, as listed below.",
        "",
        "| Case | Corner | Settings | Command |",
        "|---|---|---|---|",
    ]
    for case in IREF_CASES:
        settings = ", ".join(f"{name} = {value:g}" for name, value in case.settings)
        lines.append(f"| {case.title} | {case.corner} | {settings} | `{case.command('driver')}` |")
    lines += [
        "",
        f"The duty testbench runs seeds {DUTY_SEEDS.replace(',', ' and ')} at each crossed corner "
        f"(DUTY_SEEDS={DUTY_SEEDS}, two workers), not the 16 seeds of the duty row, so its figure is the worst of "
        "two seeds.",
        "",
        "Run `make corners` to repeat every run and rewrite this page. The runs are kept in build/corners, one "
        "folder a testbench and case, and each testbench below names the revision that its runs were made on. "
        "`make corners CORNER_BENCHES=\"detector channel\"` runs only the testbenches named, and this page then "
        "lists the others as not yet run.",
        "",
        "## Judged figures",
        "",
        "A figure in bold misses its limit or aim, and the amount is given. A failed run, including a run that "
        "signoff refused, an unreadable figure or a figure that was not printed is shown as FAILED.",
        "",
    ] + judged_list(CORNER_BENCHES) + ["", "## Results", ""]
    failures, misses = [], []
    for bench in benches:
        section, bench_failures, bench_misses = corner_section(bench, runs_by_bench[bench])
        lines += section
        failures += bench_failures
        misses += bench_misses
    if skipped:
        lines += [f"Not yet run at the crossed corners, so no figure is given: {', '.join(skipped)}.", ""]
    lines += ["## Misses and failures", ""]
    lines += [f"- Miss: {miss}" for miss in misses] + [f"- Failure: {failure}" for failure in failures]
    if skipped:
        lines.append(f"- Not yet run: {', '.join(skipped)}")
    if not misses and not failures:
        lines.append("Every judged figure met its limit or aim at every case that ran.")
    lines += ["", "## CPU time", "",
              f"The {len(every_run)} runs took {total_cpu(every_run):.0f} CPU s in all (ngspice and signoff, "
              "children included), as listed under each testbench above.", ""]
    return lines, failures, misses


# doubled wires
def lane_figures(folder):
    # Read the lane's rows from a signoff run, with the rank 0 margins of its command logs
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise ValueError(f"no values.csv in {folder / 'spec'}")
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in limits.get("spec", [])}
    found = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            row = rows.get(record.get("row", ""))
            if row is None or not row["figure"].startswith("lane."):
                continue
            where = record["where"].strip()
            if where not in ("ss", "ss wscale=2"):
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"unreadable value of {record['row']} at {where}: {record['value']}")
            name = row["figure"].removeprefix("lane.")
            figure = Figure(name, row.get("unit", ""), row.get("min"), row.get("max"), f"row {record['row']}")
            found.setdefault(name, {"figure": figure})[where] = value
    # fill in from the command logs what the rows leave out
    for where, run in (("ss", "ss"), ("ss wscale=2", "ss_wscale_2")):
        log = folder / "spec" / "lane" / run / "command.log"
        if not log.is_file():
            continue
        text = log.read_text(errors="replace")
        for name in LANE_LOG_FIGURES:
            match = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
            if not match:
                continue
            entry = found.setdefault(name, {"figure": Figure(name, "ps", 15, None, TIMING)})
            entry.setdefault(where, float(match[-1]))
    if not found:
        raise ValueError(f"no lane figure at ss in {values}")
    return found


def signed(value):
    return f"{value:+.2f}" if abs(value) >= 1 else f"{value:+.3g}"


def change_text(figure, one, two):
    if figure.judged:
        return signed(margin(figure, two) - margin(figure, one))
    return f"{signed(two - one)} (value)"


def cell(run, figure):
    text, _ = judge(run, figure)
    return text


def wire_section(bench, runs):
    lines = [f"### {bench}", "", f"Runs made on revision {revision_text(runs)}.", "",
             "| Figure | Unit | Limit or aim | " + " | ".join(
                 f"{corner} wscale 1 | {corner} wscale 2 | change in margin" for corner in ("tt", "ss", "ff")) + " |",
             "|---" * 12 + "|"]
    failures, misses = [], []
    pairs = [(runs[i], runs[i + 1]) for i in range(0, len(runs), 2)]
    for figure in BENCHES[bench]:
        cells = []
        for one, two in pairs:
            texts = []
            for run in (one, two):
                text, problem = judge(run, figure)
                texts.append(text)
                if problem == "miss":
                    value = worst(figure, run.figures[figure.name])
                    misses.append(f"{bench} at {run.case.title}: {figure.name} = {number(value)} {figure.unit} "
                                  f"against {figure.limit_text()}, {shortfall(figure, value)}")
                elif problem:
                    failures.append(f"{bench} at {run.case.title}: {problem}")
            values = [run.figures.get(figure.name) if run.status == "ok" else None for run in (one, two)]
            if all(isinstance(v, tuple) for v in values):
                picked = [worst(figure, v) if figure.judged else v[0] for v in values]
                texts.append(change_text(figure, *picked))
            else:
                texts.append("none")
            cells += texts
        lines.append(f"| {figure.name} | {figure.unit} | {figure.limit_text()} | " + " | ".join(cells) + " |")
    costs = []
    for pair in pairs:
        costs += ["not recorded" if run.cpu_s is None else f"{run.cpu_s:.0f}" for run in pair] + [""]
    lines.append("| CPU s of the run | s | | " + " | ".join(costs) + " |")
    lines.append("")
    for run in runs:
        if run.status != "ok":
            failures.append(f"{bench} at {run.case.title}: {run.message}")
    return lines, failures, misses


def lane_section(lane_folder, label):
    lines = ["### lane", ""]
    try:
        found = lane_figures(lane_folder)
    except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
        return lines + [f"**FAILED**: {error}", ""], [f"lane: {error}"], []
    lines += [f"Both columns come from one run, {label}, with the lane's whole transistor deck at ss.", "",
              "| Figure | Unit | Limit or aim | ss wscale 1 | ss wscale 2 | change in margin |",
              "|---|---|---|---|---|---|"]
    failures, misses = [], []
    for name, entry in found.items():
        figure = entry["figure"]
        texts = []
        for where in ("ss", "ss wscale=2"):
            value = entry.get(where)
            if value is None:
                texts.append("not in the run")
                continue
            room = margin(figure, value) if figure.judged else 0
            if room < 0:
                texts.append(f"**{number(value)} (misses by {number(-room)})**")
                misses.append(f"lane at {where}: {name} = {number(value)} {figure.unit} against "
                              f"{figure.limit_text()}, {shortfall(figure, value)}")
            else:
                texts.append(number(value))
        both = [entry.get(where) for where in ("ss", "ss wscale=2")]
        texts.append(change_text(figure, *both) if None not in both else "none")
        lines.append(f"| {name} | {figure.unit} | {figure.limit_text()} | " + " | ".join(texts) + " |")
    return lines + [""], failures, misses


def duty_section(folder, with_duty, lane_folder, label):
    lines = ["### duty", ""]
    if not with_duty:
        return lines + ["The duty testbench was not run with doubled wires (WIRES_DUTY was not set). Its 16 seeds at "
                        "three corners cost about 55 CPU minutes. Run `make wires WIRES_DUTY=1` to add it.", ""], [], []
    runs = [read_run(folder, "duty", case) for case in duty_wire_cases()]
    figure = BENCHES["duty"][0]
    base = {}
    values = lane_folder / "spec" / "values.csv"
    if values.is_file():
        with values.open() as handle:
            for record in csv.DictReader(handle):
                if record.get("row") == "duty_mismatch_trimmed":
                    base[record["where"].strip()] = record["value"]
    lines += [f"The wscale 1 column is the duty_mismatch_trimmed row of {label}. The wscale 2 column is the duty "
              "testbench with its 16 seeds.", "",
              "| Corner | Limit | wscale 1 | wscale 2 | CPU s |", "|---|---|---|---|---|"]
    failures, misses = [], []
    for run in runs:
        text, problem = judge(run, figure)
        if problem == "miss":
            misses.append(f"duty at {run.case.title}: {text.strip('*')}")
        elif problem or run.status == "failed":
            failures.append(f"duty at {run.case.title}: {problem or run.message}")
        cpu = "not recorded" if run.cpu_s is None else f"{run.cpu_s:.0f}"
        lines.append(f"| {run.case.corner} | {figure.limit_text()} ps | {base.get(run.case.corner, 'not in the run')}"
                     f" | {text} | {cpu} |")
    return lines + [""], failures, misses


def wires_document(folder, lane_folder, label, with_duty):
    runs_by_bench = {bench: [read_run(folder, bench, case) for case in wire_cases(bench)] for bench in WIRE_BENCHES}
    every_run = [run for runs in runs_by_bench.values() for run in runs]
    lines = [
        "# Doubled wires",
        "",
        "Every local net carries 0.15 fF of wire times wscale, and the SPICE levels add their estimated routes times "
        "wscale. This page sets each block testbench beside itself at wscale 1 and 2, at tt, ss and ff. Every figure "
        "comes from transistors (schematic netlists of the leaf cells), and each column is one run of "
        "`signoff sim signoff/bastap.toml BENCH --corner CORNER --at wscale=N`.",
        "",
        "The change in margin is the wscale 2 margin less the wscale 1 margin against the limit or aim, so a "
        "negative change means the doubled wires cost margin. For a reported figure without a limit the change in "
        "its value is given. A figure in bold misses its limit or aim.",
        "",
        "Run `make wires` to repeat the runs (kept in build/wires) and rewrite this page. Each testbench below names "
        "the revision that its runs were made on.",
        "",
        "## Results",
        "",
    ]
    failures, misses = [], []
    for bench in WIRE_BENCHES:
        section, bench_failures, bench_misses = wire_section(bench, runs_by_bench[bench])
        lines += section
        failures += bench_failures
        misses += bench_misses
    for section, bench_failures, bench_misses in (lane_section(lane_folder, label),
                                                    duty_section(folder, with_duty, lane_folder, label)):
        lines += section
        failures += bench_failures
        misses += bench_misses
    lines += ["## Misses and failures", ""]
    lines += [f"- Miss: {miss}" for miss in misses] + [f"- Failure: {failure}" for failure in failures]
    if not misses and not failures:
        lines.append("Every judged figure met its limit or aim with the wires doubled.")
    duty_runs = [read_run(folder, "duty", case) for case in duty_wire_cases()] if with_duty else []
    lines += ["", "## CPU time", "",
              f"The {len(every_run) + len(duty_runs)} block runs took {total_cpu(every_run + duty_runs):.0f} CPU s "
              "in all (ngspice and signoff, children included).", ""]
    return lines, failures, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["corners", "wires"])
    parser.add_argument("--runs", type=Path, help="folder of the runs")
    parser.add_argument("--output", type=Path, help="page to write")
    parser.add_argument("--lane-run", type=Path, default=Path("build/signoff/bastap"),
                        help="folder of the signoff run that holds the lane at ss")
    parser.add_argument("--lane-label", default=None, help="how the page names that run")
    parser.add_argument("--duty", action="store_true", help="read the duty runs with doubled wires")
    parser.add_argument("--only", nargs="+", choices=CORNER_BENCHES, help="crossed corners of these benches alone")
    args = parser.parse_args(argv)

    if args.table == "corners":
        folder = args.runs or Path("build/corners")
        output = args.output or Path("doc/corners.md")
        print(f"corner_table: reading the runs in {folder}", flush=True)
        lines, failures, misses = corners_document(folder, args.only)
    else:
        folder = args.runs or Path("build/wires")
        output = args.output or Path("doc/wires_doubled.md")
        label = args.lane_label or f"`signoff run signoff/bastap.toml` in {args.lane_run}"
        print(f"corner_table: reading the runs in {folder} and the lane in {args.lane_run}", flush=True)
        lines, failures, misses = wires_document(folder, args.lane_run, label, args.duty)
    output.write_text("\n".join(lines).rstrip() + "\n")
    print(f"corner_table: wrote {output}, {len(misses)} misses, {len(failures)} failures", flush=True)
    for failure in failures:
        print(f"corner_table: failure: {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
