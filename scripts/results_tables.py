#!/usr/bin/env python3
"""Result tables from a sign-off run"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from scripts.plot_datasheet import STATES, PlotError, bench_folder, read_trim_trace  # noqa: E402

CORNERS = ("tt", "ss", "ff")
WORD_NS = 1.28
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+at\s*=.*)?\s*$")
BEGIN = re.compile(r"^<!-- begin table (\w+)\b.*-->\s*$")
SCRIPT = "scripts/results_tables.py"
CASE_LINE = r"^case \S+: "
BLOCK_LINE = r"^model: block simulations took (\d+) CPU s"


class TableError(RuntimeError):
    pass


# Run readers


def point(where):
    """Corner and wire scale of a values row, for example 'ss wscale=2' or 'tt'."""
    fields = where.split()
    if not fields or fields[0] not in CORNERS:
        raise TableError(f"'{where}' names no corner")
    scale = 1.0
    for field in fields[1:]:
        match = re.fullmatch(r"wscale=(\d+(?:\.\d*)?)", field)
        if not match:
            raise TableError(f"'{where}' holds '{field}', which is not a wire scale")
        scale = float(match.group(1))
    return fields[0], scale


def read_values(path):
    """Every row of spec/values.csv, keyed by row name, corner and wire scale."""
    if not path.is_file():
        raise TableError(f"no values at {path}")
    lines = path.read_text().splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise TableError(f"{path} does not start with '{','.join(VALUES_HEADER)}'")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text = fields[:3]
        if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
            raise TableError(f"{path} line {number} holds '{text}' for {row}, not a number")
        key = (row, *point(where))
        if key in values and values[key] != float(text):
            raise TableError(f"{path} gives {row} at {where} twice, {values[key]:g} and {text}")
        values[key] = float(text)
    if not values:
        raise TableError(f"{path} holds no rows")
    return values


def place_text(corner, scale):
    return corner if scale == 1 else f"{corner} wscale={scale:g}"


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not (self.folder / "spec").is_dir():
            raise TableError(f"no sign-off run at {self.folder} (it holds no spec/ folder)")
        self.values_path = self.folder / "spec" / "values.csv"
        self.values = read_values(self.values_path)
        self.texts = {}

    def row(self, name, corner, scale=1):
        key = (name, corner, float(scale))
        if key not in self.values:
            raise TableError(f"{self.values_path} has no row {name} at {place_text(corner, scale)}")
        return self.values[key]

    def folder_of(self, bench, corner, scale=1):
        try:
            return bench_folder(self.folder, bench, corner, scale)
        except PlotError as error:
            raise TableError(str(error)) from None

    def log_text(self, bench, corner, scale=1):
        folder = self.folder_of(bench, corner, scale)
        if folder not in self.texts:
            logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
            if len(logs) != 1:
                raise TableError(f"{folder} holds {len(logs)} of command.log and run.log, not one")
            self.texts[folder] = (logs[0], logs[0].read_text(errors="replace"))
        return self.texts[folder]

    def figure(self, bench, name, corner, scale=1):
        """A figure that a bench printed as NAME = VALUE, the same wherever it is repeated."""
        path, text = self.log_text(bench, corner, scale)
        found = set()
        for line in text.splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) == name:
                found.add(match.group(2))
        if not found:
            raise TableError(f"{path} prints no {name}")
        if len(found) > 1:
            raise TableError(f"{path} prints {name} as " + " and ".join(sorted(found)))
        text = found.pop()
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise TableError(f"{path} prints {name} = {text}, which is not a number")
        return float(text)

    def matched(self, bench, pattern, corner, scale=1):
        """The one number that a progress line of a bench's log carries."""
        path, text = self.log_text(bench, corner, scale)
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise TableError(f"{path} holds {len(found)} lines like '{pattern}', not one")
        return float(found[0])

    def count(self, bench, pattern, corner, scale=1):
        path, text = self.log_text(bench, corner, scale)
        found = len(re.findall(pattern, text, re.M))
        if found == 0:
            raise TableError(f"{path} holds no line like '{pattern}'")
        return found

    def trace(self, corner):
        path = self.folder_of("model", corner) / "model" / "trim_trace.txt"
        try:
            return read_trim_trace(path)
        except PlotError as error:
            raise TableError(str(error)) from None


# Cells, each a function of the run


def fixed(value, digits, unit=""):
    text = f"{value:.{digits}f}"
    if text.startswith("-") and float(text) == 0:
        text = text[1:]
    return f"{text} {unit}".strip()


def row(name, corner, digits, unit="", scale=1, factor=1):
    return lambda run: fixed(run.row(name, corner, scale) * factor, digits, unit)


def figure(bench, name, corner, digits, unit="", scale=1, factor=1):
    return lambda run: fixed(run.figure(bench, name, corner, scale) * factor, digits, unit)


def joined(*cells, unit="", separator=" / "):
    return lambda run: f"{separator.join(cell(run) for cell in cells)} {unit}".strip()


def out_of(errors, bits):
    return lambda run: f"{errors(run)} of {bits(run)}"


def either(name, corners, bench, log_name, digits, unit="", factor=1):
    """The values row where the row is judged, the bench's own figure at the other corners."""
    return [row(name, corner, digits, unit, factor=factor) if corner in corners
            else figure(bench, log_name, corner, digits, unit, factor=factor) for corner in CORNERS]


def every(make):
    return [make(corner) for corner in CORNERS]


def codes(bench, corner, suffix="", scale=1):
    return joined(*(figure(bench, f"{tap}_code{suffix}", corner, 0, scale=scale) for tap in ("pre", "main", "post")),
                  separator=", ")


def cycles(count):
    return f"{count} cycles ({count * WORD_NS:.0f} ns)"


def duty_cycles(corner):
    return lambda run: cycles(int((run.trace(corner).state == STATES.index("DCC")).sum()))


def cycles_to(state, corner):
    def cell(run):
        trace = run.trace(corner)
        reached = trace.cycle[trace.state == STATES.index(state)]
        if reached.size == 0:
            raise TableError(f"the trim trace at {corner} never reaches {state}")
        return cycles(int(reached[0] - trace.cycle[0]))
    return cell


def blank(run):
    return ""


# Tables

RESULTS = [
    ["PRBS7 errors through the channel (0)",
     *every(lambda c: out_of(row("prbs7_errors", c, 0), row("prbs7_bits", c, 0))), "transistors", "lane"],
    ["Far-end eye height at the best phase, chosen taps, at the logic's trim code (at least 35 mV at ss)",
     *either("eye_height", {"ss"}, "lane", "eye_height_mv", 1, "mV"), "transistors", "lane"],
    ["Far-end eye width, chosen taps (at least 0.35 UI at ss)",
     *either("eye_width", {"ss"}, "lane", "eye_width_ui", 3, "UI"), "transistors", "lane"],
    ["Energy from clock input to pad (at most 1.8 pJ/bit at tt)",
     *either("energy_per_bit", {"tt"}, "lane", "energy_pj", 3, "pJ/bit"), "transistors", "lane"],
    ["Output return loss to 6.25 GHz (at least 10 dB)",
     *every(lambda c: row("return_loss", c, 1, "dB")), "transistors", "driver"],
    ["Post-cursor de-emphasis range (at least 8 dB at ss)",
     *either("deemphasis_range", {"ss"}, "driver", "deemphasis_db", 1, "dB"), "transistors", "driver"],
    ["Odd/even UI mismatch after duty trim, worst of 16 seeds (at most 3 ps)",
     *every(lambda c: row("duty_mismatch_trimmed", c, 2, "ps")), "transistors with threshold mismatch", "duty"],
    ["Odd/even UI mismatch untrimmed, worst of 16 seeds (reported)",
     *every(lambda c: row("duty_mismatch_untrimmed", c, 2, "ps")), "transistors with threshold mismatch", "duty"],
    ["Pulse width distortion at the pad after trim, worst of 16 seeds (reported)",
     *every(lambda c: figure("duty", "pulse_width_distortion_ps", c, 2, "ps")),
     "transistors with threshold mismatch", "duty"],
    ["Odd/even UI mismatch after duty trim, \\|mean\\| + 3σ of 16 seeds, pre 2, main 21, post 9 (project row, at most 3 ps)",
     *every(lambda c: row("duty_mismatch_3sigma", c, 2, "ps")), "transistors with threshold mismatch", "duty"],
    ["Odd/even UI mismatch after duty trim with a 55/45 reference clock, high time 4 ps longer / shorter, "
     "nominal device (project rows, at most 3 ps)",
     *every(lambda c: joined(row("duty_refclk_high_plus4", c, 2), row("duty_refclk_high_minus4", c, 2), unit="ps")),
     "transistors", "duty"],
    ["Fail flag with the 55/45 reference clock, high time 4 ps longer / shorter (project rows, 0)",
     *every(lambda c: joined(row("duty_refclk_high_plus4_fail", c, 0), row("duty_refclk_high_minus4_fail", c, 0))),
     "transistors", "duty"],
    ["Lock codes of the nominal device, SWAP clear / set, and the applied code",
     *every(lambda c: joined(joined(figure("duty", "nominal_lock_clear", c, 0), figure("duty", "nominal_lock_set", c, 0)),
                             figure("duty", "nominal_code", c, 0), separator=", applied ")), "transistors", "duty"],
    ["Largest move of the next two CKD edges after one CKP edge delayed by 2 ps (project row, at most 0.2 ps)",
     *every(lambda c: row("clock_edge_memory", c, 3, "ps")), "transistors", "clock_path"],
    ["The same, every wire doubled (project row, at most 0.2 ps at ss)",
     blank, row("clock_edge_memory_wires_doubled", "ss", 3, "ps", scale=2), blank, "transistors", "clock_path"],
    ["Duty gain from CKP to CKD, smallest / largest (project rows, 0.8 to 1.2)",
     *every(lambda c: joined(row("clock_duty_gain_low", c, 3), row("clock_duty_gain_high", c, 3))),
     "transistors", "clock_path"],
    ["Lowest swing of a clock node within its half period, codes 0, 64 and 127 (project row, at least 95 % at ss)",
     *every(lambda c: figure("clock_path", "swing_share_pct_min", c, 1, "%")), "transistors", "clock_path"],
    ["Model eye height against the transistors, worst of three settings (at most 20 %)",
     *every(lambda c: row("model_agreement", c, 1, "%")), "model and transistors", "lane"],
    ["Model eye height against the transistors, every wire doubled (project row, at most 20 % at ss)",
     blank, row("model_agreement_wires_doubled", "ss", 1, "%", scale=2), blank, "model and transistors", "lane"],
    ["Model far-end eye height at the best phase, chosen taps (at least 35 mV)",
     *every(lambda c: row("model_eye_height", c, 1, "mV")), "model", "model"],
    ["Bathtub width at 1e-12 (stretch, estimate)",
     *every(lambda c: row("bathtub_width", c, 3, "UI")), "model", "model"],
    ["Channel loss at 12.5 GHz between 50 Ω ports (13.5 to 14.5 dB)",
     *every(lambda c: row("channel_loss", c, 1, "dB")), "model of the board", "channel"],
    ["DCC_UP sign errors at ±10 ps, SWAP clear and set (0)",
     *every(lambda c: row("detector_sign", c, 0)), "transistors", "detector"],
    ["Logic bench failures, unreachable case included (0)",
     lambda run: f"{fixed(run.row('logic_bench', 'tt'), 0)} of {run.count('logic', CASE_LINE, 'tt')} cases", blank,
     blank, "RTL in Icarus around the real-number duty path", "logic"],
    ["Unknown outputs after reset (0)", row("logic_reset", "tt", 0), blank, blank, "RTL in Icarus", "logic"],
    ["Violations after detailed routing (0)", row("flow_route", "tt", 0), blank, blank, "routed logic", "flow"],
    ["Worst setup slack at the slow library corner, 5 % derate (at least 0)",
     row("flow_setup_slack", "tt", 1, "ps", factor=1000), blank, blank, "routed logic, extracted wires", "flow"],
    ["Worst hold slack at the fast library corner, 5 % derate (at least 0)",
     row("flow_hold_slack", "tt", 1, "ps", factor=1000), blank, blank, "routed logic, extracted wires", "flow"],
    ["Rank 0 setup / hold at the slice's pins (plan: at least 15 ps)",
     *every(lambda c: joined(figure("lane", "rank0_setup_ps", c, 0), figure("lane", "rank0_hold_ps", c, 0),
                             unit="ps")), "transistors", "lane"],
    ["Word launch after WCK in the lane, from the flow's clock-to-output",
     *every(lambda c: figure("lane", "launch_ps", c, 0, "ps")), "routed logic", "lane"],
    ["Latency from a word's launch at D to the start of its first bit at the pad (TXP − TXN crossing)",
     *every(lambda c: figure("lane", "latency_ui", c, 2, "UI")), "transistors", "lane"],
    ["Chosen taps (pre, main, post)", *every(lambda c: codes("lane", c)), "model", "model, lane"],
    ["Duty trim code that the logic found on the model, held on the lane's TRIM pins",
     *every(lambda c: figure("lane", "trim_code", c, 0)), "model", "model, lane"],
    ["Driver swing, main 31 alone (reported)",
     *every(lambda c: figure("driver", "swing_mvppd", c, 0, "mVppd")), "transistors", "driver"],
    ["Lowest pad swing after a tap write under PRBS7, as a share of the settled swing, worse of two writes "
     "(project row, at least 90 %)",
     *every(lambda c: row("driver_code_step_swing", c, 1, "%")), "transistors", "driver"],
    ["Settling after a tap write to within 2 % of the final swing, worse of two writes (reported)",
     *every(lambda c: figure("driver", "code_step_settle_ns", c, 2, "ns")), "transistors", "driver"],
    ["Lowest common source of the three taps under PRBS7 (project row, at least 0.2 V at ss)",
     *either("driver_tail_min", {"ss"}, "driver", "vtail_prbs_min_v", 3, "V"), "transistors", "driver"],
    ["Pad common-mode ripple under PRBS7, peak to peak (aim: at most 20 mVpp)",
     *every(lambda c: figure("driver", "cm_ripple_mvpp", c, 1, "mVpp")), "transistors", "driver"],
    ["PRBS7 errors behind the package, grid and on-die decoupling (project row, 0 at ss)",
     blank, out_of(row("lane_supply_errors", "ss", 0), figure("lane_supply", "bits", "ss", 0)), blank,
     "transistors", "lane_supply"],
    ["Far-end eye height / width behind the package and grid (project row, at least 35 mV at ss)",
     blank, joined(row("lane_supply_eye_height", "ss", 1, "mV"), figure("lane_supply", "eye_width_ui", "ss", 3, "UI")),
     blank, "transistors", "lane_supply"],
    ["Die supply ripple, peak to peak, and its lowest value behind the package and grid",
     blank, joined(figure("lane_supply", "die_supply_ripple_mv", "ss", 1, "mV"),
                   figure("lane_supply", "die_supply_lowest_mv", "ss", 1, "mV"), separator=", lowest "),
     blank, "transistors", "lane_supply"],
    ["VB / tail gate ripple under PRBS7, peak to peak (reported)",
     *every(lambda c: joined(figure("driver", "vb_ripple_mv", c, 2), figure("driver", "tail_gate_ripple_mv", c, 2),
                             unit="mV")), "transistors", "driver"],
]

LOGIC = [
    *[[f"Word clock-to-output, earliest and latest bit, {library} library",
       joined(figure("flow", f"word_output_earliest_{library}_ns", "tt", 1, factor=1000),
              figure("flow", f"word_output_latest_{library}_ns", "tt", 1, factor=1000), unit="ps", separator=" to "),
       "routed logic, extracted wires", "flow"] for library in ("slow", "typical", "fast")],
    ["Launch delays that the flow gives the lane at tt / ss / ff",
     joined(*(figure("flow", f"launch_{corner}_ps", "tt", 0) for corner in CORNERS), unit="ps"),
     "routed logic, extracted wires", "flow"],
    ["Logic power at 781.25 MHz, typical library, vectorless",
     figure("flow", "logic_power_uw", "tt", 0, "µW"), "routed logic, extracted wires", "flow"],
]

SETTINGS = [
    [f"{index}{' (chosen)' if index == 1 else ''}",
     *every(lambda c, index=index: joined(codes("lane", c, f"_s{index}"),
                                          joined(figure("lane", f"eye_mv_s{index}", c, 1),
                                                 figure("lane", f"model_eye_mv_s{index}", c, 1), unit="mV"),
                                          separator=": "))]
    for index in (1, 2, 3)
]

WIRES = [
    ["PRBS7 errors through the channel (0)", "ss",
     out_of(row("prbs7_errors", "ss", 0), row("prbs7_bits", "ss", 0)),
     out_of(row("wires_doubled_errors", "ss", 0, scale=2), figure("lane", "bits", "ss", 0, scale=2)), "transistors", "lane"],
    ["Far-end eye height at the best phase, chosen taps (at least 35 mV)", "ss", row("eye_height", "ss", 1, "mV"),
     row("wires_doubled_eye_height", "ss", 1, "mV", scale=2), "transistors", "lane"],
    ["Far-end eye width, chosen taps (at least 0.35 UI)", "ss", row("eye_width", "ss", 3, "UI"),
     row("wires_doubled_eye_width", "ss", 3, "UI", scale=2), "transistors", "lane"],
    ["Model eye height at the best phase, chosen taps", "ss", figure("lane", "model_eye_mv_s1", "ss", 1, "mV"),
     figure("lane", "model_eye_mv_s1", "ss", 1, "mV", scale=2), "model", "lane"],
    ["Model eye height against the transistors (at most 20 %)", "ss", row("model_agreement", "ss", 1, "%"),
     row("model_agreement_wires_doubled", "ss", 1, "%", scale=2), "model and transistors", "lane"],
    ["Chosen taps (pre, main, post)", "ss", codes("lane", "ss"), codes("lane", "ss", scale=2), "model", "lane"],
    ["Duty trim code on the lane's TRIM pins", "ss", figure("lane", "trim_code", "ss", 0),
     figure("lane", "trim_code", "ss", 0, scale=2), "model", "lane"],
    ["Rank 0 setup / hold at the slice's pins", "ss",
     joined(figure("lane", "rank0_setup_ps", "ss", 0), figure("lane", "rank0_hold_ps", "ss", 0), unit="ps"),
     joined(figure("lane", "rank0_setup_ps", "ss", 0, scale=2), figure("lane", "rank0_hold_ps", "ss", 0, scale=2),
            unit="ps"), "transistors", "lane"],
    *[["Output return loss to 6.25 GHz (at least 10 dB)", corner, row("return_loss", corner, 1, "dB"),
       row("wires_doubled_return_loss", corner, 1, "dB", scale=2), "transistors", "driver"] for corner in CORNERS],
]

BRINGUP = [
    ["Cycles from the start to the end of SETTLE, then of DCC",
     *every(lambda c: joined(cycles_to("DCC", c), cycles_to("TAPS", c), separator=", then "))],
    ["Duty loop alone, both locks (cycles in DCC)", *every(duty_cycles)],
    ["Cycles from the start to MISSION, with the taps written 16 cycles into TAPS",
     *every(lambda c: cycles_to("MISSION", c))],
    ["Lock code with SWAP clear / set, and the applied trim code",
     *every(lambda c: joined(joined(figure("model", "lock_code_clear", c, 0), figure("model", "lock_code_set", c, 0)),
                             figure("model", "trim_code", c, 0), separator=", applied "))],
]

COST = [
    ["lane, cpu_s_per_bit (CPU s a simulated UI)",
     *every(lambda c: figure("lane", "cpu_s_per_bit", c, 2)), figure("lane", "cpu_s_per_bit", "ss", 2, scale=2)],
    ["lane, ngspice CPU s of its settings (cpu_s)",
     *every(lambda c: figure("lane", "cpu_s", c, 0)), figure("lane", "cpu_s", "ss", 0, scale=2)],
    ["lane, CPU s of the model's block decks inside the lane bench",
     *every(lambda c: lambda run, c=c: fixed(run.matched("lane", BLOCK_LINE, c), 0)),
     lambda run: fixed(run.matched("lane", BLOCK_LINE, "ss", 2), 0)],
    ["lane_supply, ngspice CPU s of the chosen setting behind the supply network (cpu_s)",
     blank, figure("lane_supply", "cpu_s", "ss", 0), blank, blank],
    ["model, CPU s of its block decks / of the model itself",
     *every(lambda c: joined(figure("model", "block_cpu_s", c, 0), figure("model", "model_cpu_s", c, 1))), blank],
    ["duty, CPU s a seed, mean / worst",
     *every(lambda c: joined(figure("duty", "cpu_s_per_seed_mean", c, 1), figure("duty", "cpu_s_per_seed_max", c, 1))),
     blank],
    ["flow, CPU s of the flow and its timing (one run, no corners)", figure("flow", "cpu_s", "tt", 0), blank, blank,
     blank],
]

MODEL = [
    ["Chosen codes (pre / main / post)",
     *every(lambda c: joined(*(figure("model", f"{tap}_code", c, 0) for tap in ("pre", "main", "post")))),
     joined(*(figure("lane", f"{tap}_code", "ss", 0, scale=2) for tap in ("pre", "main", "post")))],
    ["eye_height_mv (at least 35)", *every(lambda c: row("model_eye_height", c, 2)),
     figure("lane", "model_eye_mv_s1", "ss", 2, scale=2)],
    ["eye_width_ui", *every(lambda c: figure("model", "eye_width_ui", c, 3)), blank],
    ["bathtub_width_ui at 1e-12 (estimate)", *every(lambda c: row("bathtub_width", c, 3)), blank],
    ["noise_mv, and the driver's share (driver_noise_mv)",
     *every(lambda c: joined(figure("model", "noise_mv", c, 3), figure("model", "driver_noise_mv", c, 3))), blank],
    ["trim_step_ps", *every(lambda c: figure("model", "trim_step_ps", c, 3)), blank],
    ["mismatch_code64_ps (the replica's view) / ckd_mismatch_code64_ps",
     *every(lambda c: joined(figure("model", "mismatch_code64_ps", c, 3),
                             figure("model", "ckd_mismatch_code64_ps", c, 3))), blank],
    ["replica_skew_ps", *every(lambda c: figure("model", "replica_skew_ps", c, 3)), blank],
    ["Lock codes (SWAP clear / set) and trim code",
     *every(lambda c: joined(joined(figure("model", "lock_code_clear", c, 0), figure("model", "lock_code_set", c, 0)),
                             figure("model", "trim_code", c, 0), separator=", ")),
     lambda run: f"{fixed(run.figure('lane', 'trim_code', 'ss', 2), 0)} (trim)"],
    ["UI mismatch after both locks (ui_mismatch_ps)", *every(lambda c: figure("model", "ui_mismatch_ps", c, 3, "ps")),
     blank],
    ["Pulse record (UI)", *every(lambda c: figure("model", "pulse_record_ui", c, 0)), blank],
    ["Bits in the eye", *every(lambda c: figure("model", "bits", c, 0)), blank],
]

TABLES = {
    "results": (["Figure (limit)", "tt", "ss", "ff", "Source", "Bench"], RESULTS),
    "logic": (["Figure", "Value", "Source", "Bench"], LOGIC),
    "settings": (["Setting", "tt: codes, transistors / model", "ss: codes, transistors / model",
                  "ff: codes, transistors / model"], SETTINGS),
    "wires": (["Figure (limit)", "Corner", "Wires at 1", "Wires doubled", "Source", "Bench"], WIRES),
    "bringup": (["Bring-up in the model", "tt", "ss", "ff"], BRINGUP),
    "cost": (["Bench", "tt", "ss", "ff", "ss, wires doubled"], COST),
    "model": (["Figure", "tt", "ss", "ff", "ss, wires doubled"], MODEL),
}

PAGES = {
    "README.md": ("results", "cost"),
    "doc/datasheet.md": ("results", "logic", "settings", "wires", "bringup"),
    "doc/model.md": ("model",),
}


def table_lines(name, run):
    header, rows = TABLES[name]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in rows:
        texts = [cell if isinstance(cell, str) else cell(run) for cell in cells]
        if len(texts) != len(header):
            raise TableError(f"table {name} has a row of {len(texts)} cells under {len(header)} columns")
        lines.append("| " + " | ".join(texts) + " |")
    return lines


# Pages


def begin_marker(name, revision, run_label):
    return (f"<!-- begin table {name}: generated by {SCRIPT} from the sign-off run of revision {revision} "
            f"in {run_label}; do not edit -->")


def end_marker(name):
    return f"<!-- end table {name} -->"


def marked_spans(path, lines, names):
    """Line numbers of the begin and end marker of each named table, each exactly once."""
    spans = {}
    for name in names:
        begins = [k for k, line in enumerate(lines) if (m := BEGIN.match(line)) and m.group(1) == name]
        ends = [k for k, line in enumerate(lines) if line.strip() == end_marker(name)]
        if len(begins) != 1 or len(ends) != 1:
            raise TableError(f"{path} holds {len(begins)} begin and {len(ends)} end markers of table {name}, "
                             "not one of each")
        if ends[0] < begins[0]:
            raise TableError(f"{path} ends table {name} before it begins")
        spans[name] = (begins[0], ends[0])
    others = [m.group(1) for line in lines if (m := BEGIN.match(line)) and m.group(1) not in names]
    if others:
        raise TableError(f"{path} marks tables that {SCRIPT} does not write for it: {', '.join(others)}")
    ordered = sorted(spans.values())
    for (_, end), (begin, _) in zip(ordered, ordered[1:]):
        if begin < end:
            raise TableError(f"{path} nests or overlaps its marked tables")
    return spans


def filled_page(path, text, tables, revision, run_label):
    lines = text.splitlines()
    spans = marked_spans(path, lines, list(tables))
    for name, (begin, end) in sorted(spans.items(), key=lambda item: -item[1][0]):
        body = [begin_marker(name, revision, run_label),
                f"Generated by {SCRIPT} from the sign-off run of revision {revision} ({run_label}).", "",
                *tables[name], end_marker(name)]
        lines[begin:end + 1] = body
    return "\n".join(lines) + "\n"


def revision_text(revision):
    if not re.fullmatch(r"[0-9a-f]{7,40}", revision or ""):
        raise TableError(f"'{revision}' is not a git revision (7 to 40 hex digits)")
    return revision


def parse(argv):
    parser = argparse.ArgumentParser(description="Write the result tables of the pages from a sign-off run.")
    parser.add_argument("--run", type=Path, required=True, help="sign-off run folder, the one that holds spec/")
    parser.add_argument("--revision", required=True, help="git revision that the run was made on")
    parser.add_argument("--root", type=Path, default=ROOT, help="folder of the pages (default the project's)")
    parser.add_argument("--page", action="append", choices=sorted(PAGES),
                        help="page to write (repeat for more; default every page)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    try:
        revision = revision_text(args.revision)
        run_path = args.run.resolve()
        run_label = str(run_path.relative_to(ROOT)) if run_path.is_relative_to(ROOT) else str(run_path)
        print(f"results_tables: reading the sign-off run in {run_label}", flush=True)
        run = Run(args.run)

        # Build every table and page before writing any
        pages = args.page or sorted(PAGES)
        names = sorted({name for page in pages for name in PAGES[page]})
        tables = {}
        for name in names:
            print(f"results_tables: table {name}", flush=True)
            tables[name] = table_lines(name, run)
        texts = {}
        for page in pages:
            path = args.root / page
            if not path.is_file():
                raise TableError(f"no page at {path}")
            texts[path] = filled_page(path, path.read_text(), {name: tables[name] for name in PAGES[page]},
                                      revision, run_label)

        # Write the pages
        for path, text in texts.items():
            path.write_text(text)
            print(f"results_tables: wrote {', '.join(PAGES[str(path.relative_to(args.root))])} into {path}",
                  flush=True)
    except TableError as error:
        print(f"results_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
