#!/usr/bin/env python3
"""bastap duty bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cores import CoreError, run_simulation  # noqa: E402
from benches import duty_measure as dm  # noqa: E402
from benches.level_wires import level_wire  # noqa: E402
from benches import measure  # noqa: E402
from benches.prbs import prbs7_bits  # noqa: E402

UI = 40e-12
CK_PERIOD = 2 * UI
EDGE = CK_PERIOD / 8 / 0.6  # 10 ps from 20 to 80 %
CLOCK_DELAY = 20e-12
SEEDS = list(range(1, 17))
MISMATCH_CELLS = ["ckbuf", "dcc_trim", "ck_delay", "sel2", "duty_rc", "strongarm"]
LEVELS = ["ffe_delay", "duty_detector", "ffe_driver"]
RC_NODES = ["xdet.xaverage.mid", "xdet.avg", "xdet.xaverage.midb", "xdet.avgb"]
SOURCE_NODES = ["vdd", "ckp_src", "ckn_src", "swap", "e_src", "o_src", "wck_src"]

# Decision timing: the clock path runs from its operating point for DUTY_SAMPLE_PERIODS CK
# periods, by which CKD's high-minus-low time has settled, and WCK then fires the votes.
SAMPLE_AT = float(os.environ.get("DUTY_SAMPLE_PERIODS", "8")) * CK_PERIOD + 30e-12

# CKD edges from this time on give the phase at which the PRBS run launches E and O
SETTLED_FROM = 4 * CK_PERIOD

# Vote spacing and WCK high time. The votes are 3 CK periods apart instead of the chip's 16,
# which would make a run of two votes 2.6 ns long instead of 1.07 ns. A decision takes 105 to
# 123 ps at ss. A vote not resolved 10 ps before WCK falls, or a StrongARM not reset at the
# next rise, sends the run to the chip's own spacing.
CHIP_VOTES = (16 * CK_PERIOD, 8 * CK_PERIOD)
BENCH_VOTES = CHIP_VOTES if os.environ.get("DUTY_CHIP_SPACING") == "1" else (3 * CK_PERIOD, 2 * CK_PERIOD)
READ_BEFORE_FALL = 10e-12
RESET_NODES = ["xdet.xcompare.outp", "xdet.xcompare.outn", "xdet.xcompare.x", "xdet.xcompare.y"]
DECIDE_STEP = os.environ.get("DUTY_STEP", "2p")

# Source stepping finds the operating point in about a third of the iterations that gmin
# stepping needs, so it goes first. A PRBS step of 2 ps moved a UI mismatch by 0.26 ps
# against a 0.5 ps step, and 1.5 ps by 0.07 ps.
OPTIONS = ".options klu gminsteps=0 reltol=3e-3 vntol=1e-5"
PRBS_STEP = "1.5p"

# A decision stands when the steady state of duty_rc lies at or beyond an input at which the
# StrongARM chose that side, or when duty_rc was within this of its steady state at the sample
# (both sections)
SETTLE_VOLTS = 0.1e-3
NOMINAL = 64

# The replica's output droops into duty_rc, so the settled input read from a run that did not
# start settled is off by 0.07 to 0.2 times the network's error at the sample, in its direction.
# The next start takes out 0.15 of it, and a decision from such a run keeps a margin of 0.3 of it.
PULL = 0.15
DROOP = 0.3

# The trip point in the deck lay within 0.06 mV of the detector alone wherever the decisions
# bracketed it to 0.01 mV
ALONE_SPREAD = 0.15e-3

# Votes of one seed may cross by this much (a down above an up), because the StrongARM's trip
# also follows its input common mode, the latch's start and the kick of the vote before. Two
# runs at ss with R and C 10 % low crossed by 0.11 mV.
DECISION_SPREAD = 0.15e-3

# Decision runs at one code, and for one flip code
RUNS_A_CODE = 6
RUNS_A_FLIP = 40

# Change of the settled detector input a code (V) by process, the mean of earlier runs of
# this bench, only to aim the first decisions of a seed
SLOPE_A_CODE = {"tt": 1.2e-3, "ss": 2.75e-3, "ff": 0.82e-3}

# Trip sweep of the detector alone: WCK rise and read-out, and the coarse and fine steps
TRIP_WCK_AT = 50e-12
TRIP_READ_AT = 210e-12
TRIP_SPAN = 40e-3
TRIP_FINE = 0.1e-3
TRIP_MARGIN = 0.1e-3

# PRBS run: nominal code, then the trimmed code. The stream repeats a 23-bit run of PRBS7
# (bits 29 to 51 from the all-ones seed: 12 ones, 12 transitions a period, runs up to four).
# The period is odd, so two periods put every transition once on an even and once on an
# odd boundary, and the even and odd UIs see the same bits.
PATTERN_OFFSET = 29
PATTERN_BITS = 23
SETTLE_BITS = 4
FILL_PERIODS = 4

# Driver setting of the PRBS run in tap units, pre and post on so that every tap selector's
# own mismatch reaches the pad, and the width of each code
TAP_SETTING = {"pre": 2, "main": 21, "post": 9}
TAP_BITS = {"pre": 3, "main": 5, "post": 4}

# Nominal device: no mismatch draw, with the pad clock's high time as drawn and 4 ps longer
# and shorter (a 55/45 clock), the period unchanged
CASES = {"nominal": 0.0, "clock_high_plus4": 4e-12, "clock_high_minus4": -4e-12}

# Route loads from the levels, as the model's duty deck takes them
CK_SPINE = level_wire("bastap.sp", "Cspine_ck")
CK_TO_STAGE1 = level_wire("clkgen.sp", "cwire_ck")
STREAM = level_wire("bastap.sp", "Cstream_e")
TAP_LINE = level_wire("bastap.sp", "Ctap_pre")
REPLICA_LINE = level_wire("bastap.sp", "Creplica_dy")
DCC_UP_LINE = level_wire("bastap.sp", "Cdcc_up")
WCK_ROUTE = level_wire("bastap.sp", "Croute_wck") + " + " + level_wire("serializer.sp", "Cwck_run")
LEAD = level_wire("bastap.sp", "Clead_p")


class BenchError(RuntimeError):
    pass


def corner_from_environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
              "SIGNOFF_VT_SIGMA_FIN", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("the duty bench runs under signoff, which sets " + ", ".join(missing)
                         + " (run: signoff sim signoff/bastap.toml duty --corner tt)")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names {os.environ[name]}, which does not exist")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", os.environ["SIGNOFF_CORNER"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "sigma": float(os.environ["SIGNOFF_VT_SIGMA_FIN"]),
        "rscale": float(os.environ["SIGNOFF_RSCALE"]),
        "cscale": float(os.environ["SIGNOFF_CSCALE"]),
        "cwire": float(os.environ.get("SIGNOFF_CWIRE", "1.5e-16")),
        "wscale": float(os.environ.get("SIGNOFF_WSCALE", "1")),
    }


def code_bits(code, width=7):
    if not 0 <= code < 2 ** width:
        raise BenchError(f"trim code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def clock_source(name, node, vdd, inverted, high_change=0.0):
    # A B-source trapezoid has the edges of a PULSE without its breakpoints, each of which
    # would restart the time step small. The first rise starts at 20 ps, as the PULSE did.
    if not abs(high_change) < CK_PERIOD / 2 - 2 * EDGE:
        raise BenchError(f"a high time change of {high_change * 1e12:.3g} ps leaves no flat top")
    phase = f"(time-{CLOCK_DELAY:.6g})/{CK_PERIOD:.6g}"
    within = f"({phase}-floor({phase}))*{CK_PERIOD / EDGE:.6g}"
    fall = (CK_PERIOD / 2 + high_change + EDGE) / EDGE
    level = f"min(1,max(0,min({within},{fall:.6g}-{within})))"
    return f"{name} {node} 0 V={vdd}*" + (f"(1-{level})" if inverted else level)


def bench_top(vdd, high_change=0.0):
    """Instance and source lines shared by the decision and PRBS decks."""
    lines = [
        "* supply and pad clock, 10 ps edges through 50 ohm a side",
        f"Vdd vdd 0 {vdd}",
        clock_source("Bckp", "ckp_src", vdd, False, high_change),
        clock_source("Bckn", "ckn_src", vdd, True, high_change),
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        "",
        "* clock buffer and trim as in clkgen, with divider stage 1 as its clock pin",
        "xbuffer ckp ckn ck ckb sp1 sp2 sn1 sn2 vdd 0 ckbuf",
        "xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 sp1 sp2 sn1 sn2 vdd 0 dcc_trim",
        f"cstage1 ck 0 {{1f + {CK_TO_STAGE1}}}",
        f"cspine_ck ck 0 {{{CK_SPINE}}}",
        f"cspine_ckb ckb 0 {{{CK_SPINE}}}",
        "",
        "* delay stage with the replica, and the detector",
        "xdly e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay",
        f"cline_e e 0 {{{STREAM}}}",
        f"cline_o o 0 {{{STREAM}}}",
        f"cline_dy dy 0 {{{REPLICA_LINE}}}",
        f"cline_dyb dyb 0 {{{REPLICA_LINE}}}",
        "xdet dy dyb wck dcc_up vdd 0 duty_detector",
        f"cload_up dcc_up 0 {{2f + {DCC_UP_LINE}}}",
        "Rwck wck_src wck 100",
        f"cwck wck 0 {{16*2f + 3f + {WCK_ROUTE}}}",
    ]
    for tap in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"ctap_{tap} {tap} 0 {{{TAP_LINE}}}")
    return lines


def static_sources(vdd, code, swap):
    lines = ["* trim code and SWAP"]
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"Vtrim{bit} trim{bit} 0 {vdd * value}")
    lines.append(f"Vswap swap 0 {vdd * swap}")
    return lines


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"the ASAP7 BSIM-CMG model is not at {osdi}; set PDK_ROOT")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {osdi}\n")


# CPU limit of one deck, where the longest, the PRBS run, takes about 45 CPU s
NGSPICE_CPU_S = 900


def run_ngspice(folder, deck_name, text):
    """Run one deck in folder and return its CPU seconds; any failure raises."""
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            result = run_simulation(["ngspice", "-b", deck_name], NGSPICE_CPU_S, cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT)
    except CoreError as error:
        raise BenchError(f"{error}; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Read the log as well, because ngspice can exit 0 after an aborted transient
    text = log.read_text(errors="replace")
    fatal = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*doAnalyses: |.*no convergence)", re.M)
    problem = fatal.search(text)
    if result.returncode != 0 or problem:
        tail = "\n".join(text.splitlines()[-12:])
        error = BenchError(f"ngspice failed on {folder / deck_name} (exit {result.returncode})\n{tail}")
        error.cpu = cpu
        raise error
    return cpu


def deck_head(corner, cells_file, title):
    return [f"* {title}", f".include {corner['header']}", f".include {cells_file}", ""]


def vote_rises(votes, timing):
    """Middle of each WCK rise that fires a vote."""
    spacing, _ = timing
    return [SAMPLE_AT + vote * spacing for vote in range(votes)]


def decision_deck(corner, cells_file, top, code, swap, initial, data_name, votes=2, timing=BENCH_VOTES,
                  newton=None, stop=None):
    """One decision: the clock path from its operating point, duty_rc started at the given
    node voltages, and WCK rises into the StrongARM, one a vote. Newton starts from the node
    voltages in newton, when given, other than those of the sources and of duty_rc."""
    vdd = corner["vdd"]
    lines = deck_head(corner, cells_file, f"duty decision at code {code}, SWAP {swap}")
    lines += top + [""] + static_sources(vdd, code, swap)
    lines += ["* E and O held through the serializer's output impedance",
              f"Ve e_src 0 {vdd}", "Vo o_src 0 0", "Re e_src e 200", "Ro o_src o 200"]
    for tap in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"cdrv_{tap} {tap} 0 1.5f")
    spacing, high = timing
    if votes:
        lines.append(f"Vwck wck_src 0 PULSE(0 {vdd} {SAMPLE_AT - EDGE / 2:.5g} {EDGE:.5g} {EDGE:.5g} "
                     f"{high - EDGE:.5g} {spacing:.5g})")
    else:
        lines.append("Vwck wck_src 0 0")
    lines.append(".ic " + " ".join(f"v({node})={initial[node]:.9g}" for node in RC_NODES))
    if newton:
        driven = RC_NODES + SOURCE_NODES + [f"trim{bit}" for bit in range(7)]
        lines += dm.nodeset_lines(newton, driven)
    if stop is None:
        stop = vote_rises(votes, timing)[-1] + high - READ_BEFORE_FALL / 2
    saved = (["v(dy)", "v(dyb)", "v(dcc_up)"] + [f"v({node})" for node in RC_NODES] + ["v(xdly.ckd)"]
             + [f"v({node})" for node in RESET_NODES])
    lines += [OPTIONS, f".tran 1p {stop:.5g} 0 {DECIDE_STEP}",
              ".save " + " ".join(saved),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_name} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_deck(corner, cells_file, top, common, low, high, steps):
    """The seed's own duty_detector alone, its inputs held at DC, bisected between two
    differentials with one WCK rise a try; every try is echoed."""
    vdd = corner["vdd"]
    detector = [line for line in top if line.startswith(("xdet ", "cload_up", "Rwck", "cwck"))]
    if len(detector) != 4:
        raise BenchError("the bench top has no duty_detector instance with its loads")
    lines = deck_head(corner, cells_file, "duty detector trip sweep")
    lines += [f"Vdd vdd 0 {vdd}", f"Vcm cm 0 {common:.6g}", "Vp dyb cm 0", "Vn cm dy 0"] + detector
    lines.append(f"Vwck wck_src 0 PULSE(0 {vdd} {TRIP_WCK_AT:.5g} {EDGE:.5g} {EDGE:.5g} "
                 f"{CK_PERIOD * 8 - EDGE:.5g} {CK_PERIOD * 16:.5g})")
    tries = [f"tran 1p {TRIP_READ_AT + 5e-12:.5g} 0 {DECIDE_STEP}",
             f"meas tran up find v(dcc_up) at={TRIP_READ_AT:.5g}",
             "echo trip_point $&half $&up", "destroy all", "setplot const"]

    # Both ends first, then halve the bracket on the side that each try leaves
    lines += [".options klu gminsteps=0", ".control", f"let low = {low / 2:.6e}", f"let high = {high / 2:.6e}",
              "let half = low", "alter vp dc = $&half", "alter vn dc = $&half"] + tries
    lines += ["let half = high", "alter vp dc = $&half", "alter vn dc = $&half"] + tries
    lines += [f"repeat {steps}", "let half = (low + high) / 2", "alter vp dc = $&half", "alter vn dc = $&half"]
    lines += tries[:3] + ["set decided = $&up", "destroy all", "setplot const",
                          f"if $decided > {vdd / 2:.4g}", "let high = half", "else", "let low = half", "end",
                          "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Seed:
    """One mismatch draw: its netlist, its decisions and its CPU time."""

    def __init__(self, corner, seed, folder, high_change=0.0):
        """seed is a mismatch seed, or None for the nominal device with no draw."""
        self.corner = corner
        self.seed = seed
        if seed is not None:
            self.name = f"seed {seed}"
        else:
            self.name = "nominal" + (f", clock high {high_change * 1e12:+.0f} ps" if high_change else "")
        self.folder = folder
        self.cpu = 0.0
        self.runs = 0
        self.retries = 0
        self.slow_runs = 0
        self.capture_phases = []
        self.spent = {}
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)

        # Draw the mismatch: every device of the listed cells gets its own offset
        cells = corner["netlist"].read_text()
        levels = "\n".join((ROOT / "spice" / f"{level}.sp").read_text() for level in LEVELS)
        vdd = corner["vdd"]
        if seed is None:
            self.top, copies, self.drawn = bench_top(vdd, high_change), "", []
        else:
            subckts = dm.read_subckts(cells + "\n" + levels)
            rng = np.random.default_rng(seed)
            self.top, copies, self.drawn = dm.mismatch_netlist(bench_top(vdd, high_change), subckts, MISMATCH_CELLS,
                                                               corner["sigma"], rng)
        self.cells_file = folder / "cells.spice"
        self.cells_file.write_text(cells + "\n" + levels + "\n" + copies + "\n")

        # Averaging network of duty_rc at this corner, wire load included
        farads = 120e-15 * corner["cscale"] + corner["cwire"] * corner["wscale"]
        self.rc = dm.rc_matrices(10e3 * corner["rscale"], farads, farads)
        self.decisions = {0: {}, 1: {}}
        self.tried = {0: {}, 1: {}}
        self.solutions = {0: None, 1: None}
        self.open_runs = 0
        self.trip_low = -math.inf
        self.trip_high = math.inf
        self.trip_alone = None
        self.flips = []
        self.ripples = []

    def _run(self, name, text):
        """Run a deck with the operating point fallbacks; return the one that ran."""
        # The operating point of some decisions fails at ff. Such a run is repeated with gmin
        # stepping, then with the lane's start options (1 GOhm from every node to ground and a
        # gmin of 0.1 nS), and only then from zero with uic and the same duty_rc start, whose
        # longer settling the start correction absorbs.
        before = self.cpu
        stepping = OPTIONS.replace(" gminsteps=0", "")
        attempts = [("", text), ("with gmin stepping", text.replace(OPTIONS, stepping)),
                    ("with rshunt and gmin", text.replace(OPTIONS, stepping + " rshunt=1e9 gmin=1e-10")),
                    ("from zero", "\n".join(line + " uic" if line.startswith(".tran ") else line
                                            for line in text.splitlines()) + "\n")]
        for attempt, (how, deck) in enumerate(attempts):
            if attempt:
                print(f"duty: {self.name}: {name} has no operating point, repeated {how}", flush=True)
                self.retries += 1
            try:
                self.cpu += run_ngspice(self.folder, name, deck)
                break
            except BenchError as error:
                self.cpu += getattr(error, "cpu", 0.0)
                if attempt == len(attempts) - 1 or ("Timestep too small" not in str(error)
                                                    and "operating point" not in str(error)):
                    raise
        self.runs += 1
        kind = name.split("_")[0].split(".")[0]
        runs, seconds = self.spent.get(kind, (0, 0.0))
        self.spent[kind] = (runs + 1, seconds + self.cpu - before)
        return how

    def newton_start(self, code, swap):
        """Node voltages for Newton to start from: the operating point of the seed's latest
        decision at this SWAP, with the trim's inverters set for the new code."""
        solution = self.solutions[swap]
        if solution is None:
            return None
        vdd = self.corner["vdd"]
        start = dict(solution)

        # Set the inverters ahead, because Newton does not flip one from the old code's
        # operating point and the run then falls back to source stepping
        for bit, value in enumerate(code_bits(code)):
            if f"xtrim.trimb{bit}" not in start:
                return None
            start[f"xtrim.trimb{bit}"] = vdd * (1 - value)
        return start

    def read_votes(self, t, waves, votes, timing):
        """DCC_UP of each vote, or None when a vote has not resolved before WCK falls or the
        StrongARM has not reset before the next rise."""
        vdd = self.corner["vdd"]
        _, high = timing
        rises = vote_rises(votes, timing)
        decided = []
        for index, rise in enumerate(rises):
            if index:
                before = rise - EDGE
                lowest = min(float(np.interp(before, t, waves[f"v({node})"])) for node in RESET_NODES)
                if lowest < 0.9 * vdd:
                    print(f"duty: {self.name}: the StrongARM is at {lowest:.3f} V before vote {index + 1}", flush=True)
                    return None
            read = rise + high - READ_BEFORE_FALL
            outputs = [float(np.interp(read, t, waves[f"v({node})"])) for node in RESET_NODES[:2]]
            latch = float(np.interp(read, t, waves["v(dcc_up)"]))
            if min(outputs) > 0.2 * vdd or max(outputs) < 0.8 * vdd or 0.2 * vdd < latch < 0.8 * vdd:
                print(f"duty: {self.name}: vote {index + 1} has not resolved {READ_BEFORE_FALL * 1e12:.0f} ps "
                      f"before WCK falls (DCC_UP {latch:.3f} V)", flush=True)
                return None
            decided.append(latch > vdd / 2)
        return decided

    def vote_state(self, t, waves, rise):
        """duty_rc at one vote against the steady state that the replica drives."""
        a, b = self.rc
        sample = rise + 5e-12
        ss_dy, _, ripple_dy = dm.rc_periodic(a, b, t, waves["v(dy)"], sample, CK_PERIOD)
        ss_dyb, _, ripple_dyb = dm.rc_periodic(a, b, t, waves["v(dyb)"], sample, CK_PERIOD)
        now_dy = np.array([np.interp(sample, t, waves[f"v({node})"]) for node in RC_NODES[:2]])
        now_dyb = np.array([np.interp(sample, t, waves[f"v({node})"]) for node in RC_NODES[2:]])
        return {"sample": sample, "ss": (ss_dy, ss_dyb), "now": (now_dy, now_dyb),
                "settled": float(ss_dyb[1] - ss_dy[1]), "actual": float(now_dyb[1] - now_dy[1]),
                "off": (now_dyb - ss_dyb) - (now_dy - ss_dy), "ripple": ripple_dyb - ripple_dy}

    def decide(self, code, swap, initial):
        """Run one decision, the logic's majority of three votes, from the given duty_rc start
        and return its record."""
        name = f"decide_{code}_{swap}"
        names = (["v(dy)", "v(dyb)", "v(dcc_up)", "v(xdly.ckd)"] + [f"v({node})" for node in RC_NODES]
                 + [f"v({node})" for node in RESET_NODES])
        start = self.newton_start(code, swap)

        # Two equal votes settle the majority, so the third is run only after a split. A vote
        # that does not resolve in the bench's spacing is run again at the chip's.
        for timing in (BENCH_VOTES, CHIP_VOTES):
            count = 2
            while True:
                deck = decision_deck(self.corner, self.cells_file, self.top, code, swap, initial, name + ".dat",
                                     count, timing, start)
                how = self._run(name + ".sp", deck)
                t, waves = measure.read_wrdata(self.folder / (name + ".dat"), names)
                votes = self.read_votes(t, waves, count, timing)
                if votes is None or dm.majority(votes) is not None or count == 3:
                    break
                count = 3
            if votes is not None:
                break
            self.slow_runs += 1
        else:
            raise BenchError(f"{self.name}: a vote at code {code}, SWAP {swap} did not resolve at the chip's WCK spacing")
        if how != "from zero":
            self.solutions[swap] = dm.parse_initial_solution((self.folder / (name + ".log")).read_text())
        rises = measure.crossing_times(t, waves["v(xdly.ckd)"], self.corner["vdd"] / 2, "rising")
        self.capture_phases.append(dm.clock_phase(rises[rises > SETTLED_FROM], CK_PERIOD))
        if timing == CHIP_VOTES:
            print(f"duty: {self.name}: code {code}, SWAP {swap} voted at the chip's WCK spacing", flush=True)
        a, _ = self.rc

        # Steady state that the replica drives, against the state that the run reached at each vote
        states = [self.vote_state(t, waves, rise) for rise in vote_rises(len(votes), timing)]
        first = states[0]
        ss_dy, ss_dyb = first["ss"]
        now_dy, now_dyb = first["now"]
        settled, off = first["settled"], first["off"]
        begin = np.array([initial[node] for node in RC_NODES])
        correction = np.concatenate([dm.initial_for(a, now_dy, ss_dy, first["sample"]),
                                     dm.initial_for(a, now_dyb, ss_dyb, first["sample"])])
        corrected = {node: value for node, value in zip(RC_NODES, begin + correction)}

        # Aim the corrected start past the settled input read here, by the part of the error
        # that the replica's droop is expected to add
        aim = settled - PULL * float(np.sum(off))
        corrected = self.shifted(corrected, aim - settled)
        ripple = first["ripple"]
        return {"code": code, "swap": swap, "up": dm.majority(votes), "settled": settled,
                "actual": first["actual"], "error": first["actual"] - settled,
                "start_error": float(np.sum(np.abs(off))), "aim": aim, "initial": corrected,
                "votes": [(state["actual"], float(np.sum(np.abs(state["off"]))), vote)
                          for state, vote in zip(states, votes)],
                "ripple_sample": float(ripple[-1]), "ripple_peak": float(np.max(np.abs(ripple)))}

    def sweep_trip(self, common):
        """Trip point of the detector alone at the given input common mode."""
        vdd = self.corner["vdd"]
        steps = int(math.ceil(math.log2(2 * TRIP_SPAN / TRIP_FINE)))
        self._run("trip.sp", trip_deck(self.corner, self.cells_file, self.top, common, -TRIP_SPAN, TRIP_SPAN, steps))
        low, high = dm.trip_bracket(dm.parse_trip_log((self.folder / "trip.log").read_text(), vdd))
        if high - low > TRIP_FINE:
            raise BenchError(f"{self.name}: the trip sweep left a bracket of {(high - low) * 1e3:.3f} mV")
        self.trip_alone = (low + high) / 2
        print(f"duty: {self.name}: detector alone trips at {self.trip_alone * 1e3:+.3f} mV "
              f"(common mode {common:.3f} V)", flush=True)

    def trip(self):
        return dm.trip_estimate(self.trip_alone, self.trip_low, self.trip_high, TRIP_MARGIN, DECISION_SPREAD)

    def slope(self, swap):
        """Settled input change a code near the trip point: from the two runs of this SWAP
        nearest it, else from the other SWAP's with the sign turned, else the process's. A
        measured slope more than three times off the process's is taken as noise."""
        typical = SLOPE_A_CODE.get(self.corner["process"], 2e-3) * (1 if swap else -1)
        for side, sign in ((swap, 1), (1 - swap, -1)):
            records = self.tried[side]
            if len(records) > 1:
                trip = self.trip()
                first, second = sorted(records.values(), key=lambda record: abs(record["aim"] - trip))[:2]
                measured = sign * (first["aim"] - second["aim"]) / (first["code"] - second["code"])
                if 1 / 3 < measured / typical < 3:
                    return measured
        return typical

    def shifted(self, start, change):
        """Start that moves duty_rc's differential at the sample by change, both sections alike.

        A start offset decays toward the forced response before the sample, so it is scaled up
        through the network's transition matrix rather than added as it is.
        """
        a, _ = self.rc
        sample = SAMPLE_AT + 5e-12
        low = dm.initial_for(a, [0.0, 0.0], [-change / 2, -change / 2], sample)
        high = dm.initial_for(a, [0.0, 0.0], [change / 2, change / 2], sample)
        moved = dict(start)
        for node, delta in zip(RC_NODES, list(low) + list(high)):
            moved[node] += float(delta)
        return moved

    def guess_initial(self, code, swap):
        """duty_rc start for a code, from the corrected starts of the runs so far."""
        tried = self.tried[swap]
        vdd = self.corner["vdd"]
        if not tried:
            other = self.tried[1 - swap]
            if other:
                nearest = min(other.values(), key=lambda record: abs(record["code"] - code))
                mirrored = {}
                for side, twin in ((RC_NODES[:2], RC_NODES[2:]), (RC_NODES[2:], RC_NODES[:2])):
                    for node, partner in zip(side, twin):
                        mirrored[node] = nearest["initial"][partner]
                return self.shifted(mirrored, self.slope(swap) * (code - nearest["code"]))
            return {node: vdd / 2 for node in RC_NODES}

        starts = {number: [record["initial"][node] for node in RC_NODES] for number, record in tried.items()}
        start = dm.interpolated_start(starts, code)
        if start is None:
            nearest = next(iter(tried.values()))
            return self.shifted(nearest["initial"], self.slope(swap) * (code - nearest["code"]))
        return {node: float(value) for node, value in zip(RC_NODES, start)}

    def asks_up(self, code, swap):
        """The loop's direction at a code from one decision run of the transistor detector, or
        None when the run leaves the decision open."""
        if code in self.decisions[swap]:
            return self.decisions[swap][code]["stands"] != bool(swap)
        earlier = self.tried[swap].get(code)
        count = 1 + (earlier["count"] if earlier else 0)
        if count > RUNS_A_CODE:
            raise BenchError(f"{self.name}: no decision at code {code}, SWAP {swap} stood in "
                             f"{RUNS_A_CODE} runs ({earlier['start_error'] * 1e3:.3f} mV off settled)")
        record = self.decide(code, swap, self.guess_initial(code, swap))
        record["count"] = count
        self.tried[swap][code] = record
        if self.trip_alone is None:
            first = record["initial"]
            self.sweep_trip((first[RC_NODES[1]] + first[RC_NODES[3]]) / 2)

        # Every run places the trip point against its own input at the sample
        self.bracket(record)
        stands = dm.standing_side(record["settled"], record["start_error"], record["up"], self.trip_high,
                                  self.trip_low, (self.trip_alone - ALONE_SPREAD, self.trip_alone + ALONE_SPREAD),
                                  SETTLE_VOLTS, DROOP, DECISION_SPREAD)
        verdict = "left open" if stands is None else f"stands {'up' if stands else 'down'}"
        cast = record.get("votes", [(record["actual"], record["start_error"], record["up"])])
        votes = " ".join(str(int(vote)) for _, _, vote in cast)
        inputs = " ".join(f"{actual * 1e3:+.3f}" for actual, _, _ in cast)
        print(f"duty: {self.name}: code {code}, SWAP {swap}: votes {votes} at {inputs} mV, dcc_up {int(record['up'])}, input "
              f"{record['actual'] * 1e3:+.3f} mV, settled {record['settled'] * 1e3:+.3f} mV, "
              f"{record['start_error'] * 1e3:.3f} mV off, {verdict}", flush=True)
        if stands is None:
            self.open_runs += 1
            return None
        record["stands"] = stands
        self.decisions[swap][code] = record
        self.ripples.append((record["ripple_sample"], record["ripple_peak"]))
        return stands != bool(swap)

    def bracket(self, record):
        """Narrow the trip point with one run; one trip point must explain them all."""
        # The input of a run that did not start settled still moves while the StrongARM
        # decides, so its decision places the trip point only to within a margin
        votes = record.get("votes", [(record["actual"], record["start_error"], record["up"])])
        for actual, error, up in votes:
            if up:
                self.trip_high = min(self.trip_high, actual + DROOP * error)
            else:
                self.trip_low = max(self.trip_low, actual - DROOP * error)
        if self.trip_low >= self.trip_high + DECISION_SPREAD:
            raise BenchError(f"{self.name}: the StrongARM decided down at {self.trip_low * 1e3:+.3f} mV "
                             f"and up at {self.trip_high * 1e3:+.3f} mV")

    def predicted_flip(self, swap):
        """Code at which the settled input is expected to cross the StrongARM's trip point."""
        tried = self.tried[swap]
        if not tried:
            return float(self.flips[0] if self.flips else NOMINAL)
        settled = {code: record["aim"] for code, record in tried.items()}
        return dm.crossing_code(settled, self.trip(), self.slope(swap))

    def find_flip(self, swap):
        """First code that stops asking up, found with as few decision runs as the estimate allows."""
        low, high = -1, dm.TOP_CODE + 1
        repeat = None
        outside = 0
        for _ in range(RUNS_A_FLIP):
            if high - low < 2:
                return high

            # Step twice as far inside each time the estimate falls outside the open codes again
            if repeat is None:
                estimate = self.predicted_flip(swap)
                outside = 0 if low < estimate < high else outside + 1
                code = dm.next_code(estimate, low, high, 2 ** max(outside - 1, 0))
            else:
                code = repeat
            answer = self.asks_up(code, swap)

            # Repeat an open run until a decision of this SWAP stands, so that the search is aimed
            # from at least one settled input
            repeat = code if answer is None and not self.decisions[swap] else None
            if answer is None:
                continue
            if answer:
                low = code
            else:
                high = code
        raise BenchError(f"{self.name}: SWAP {swap} took more than {RUNS_A_FLIP} decision runs")


def pattern_bits(count):
    """The repeated PRBS7 run, count bits long."""
    run = prbs7_bits(PATTERN_OFFSET + PATTERN_BITS)[PATTERN_OFFSET:]
    return [run[k % PATTERN_BITS] for k in range(count)]


def tap_sources(vdd, setting=None):
    """Code pin sources of ffe_driver for a setting in tap units."""
    setting = dict(TAP_SETTING if setting is None else setting)
    if set(setting) != set(TAP_BITS):
        raise BenchError(f"a driver setting needs pre, main and post, got {sorted(setting)}")
    lines = []
    for tap, width in TAP_BITS.items():
        units = setting[tap]
        if not isinstance(units, int) or not 0 <= units < 2 ** width:
            raise BenchError(f"{tap} {units!r} does not fit the driver's {width}-bit code")
        for bit in range(width):
            lines.append(f"V{tap}code{bit} {tap}code{bit} 0 {vdd * ((units >> bit) & 1)}")
    return lines


def prbs_deck(corner, cells_file, top, codes, data_name, capture_phase):
    """PRBS7 through the real selectors and the driver with pre and post on, one code a segment.

    E and O change half a period after the CKD rise that closes the first latches, as the
    serializer's rank 3 outputs do, whatever the delay from the pad clock to CKD.
    """
    vdd = corner["vdd"]
    launch = (capture_phase + CK_PERIOD / 2) % CK_PERIOD
    segment = (SETTLE_BITS + 2 * PATTERN_BITS) * UI
    start = FILL_PERIODS * CK_PERIOD + 20e-12
    lines = deck_head(corner, cells_file, "duty PRBS7 UI widths")

    # the detector's comparator takes no part, so only duty_rc loads the replica
    lines += [line for line in top if not line.startswith(("xdet", "cload_up", "Rwck", "cwck"))]
    lines += ["xaverage dy dyb avg avgb 0 duty_rc", ""]

    # trim code for each segment, switched as its first bits are launched
    lines.append("* trim code a segment, and SWAP clear")
    for bit in range(7):
        points = []
        for index, code in enumerate(codes):
            level = vdd * code_bits(code)[bit]
            at = 0.0 if index == 0 else start + index * segment
            if index:
                points.append(f"{at - 5e-12:.6g} {points[-1].split()[1]}")
            points.append(f"{at:.6g} {level}")
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({' '.join(points)})")
    lines.append("Vswap swap 0 0")

    # even bits on E and odd bits on O, launched together midway between capture edges
    bits = pattern_bits(2 * FILL_PERIODS + len(codes) * (SETTLE_BITS + 2 * PATTERN_BITS))
    lines.append("* PRBS7 on E and O through the serializer's output impedance")
    for name, offset in (("e", 0), ("o", 1)):
        stream = bits[offset::2]
        points = [f"0 {vdd * stream[0]}"]
        for k in range(1, len(stream)):
            at = launch + k * CK_PERIOD
            points.append(f"{at - EDGE / 2:.6g} {vdd * stream[k - 1]}")
            points.append(f"{at + EDGE / 2:.6g} {vdd * stream[k]}")
        lines.append(f"V{name} {name}_src 0 PWL({' '.join(points)})")
        lines.append(f"R{name} {name}_src {name} 200")

    # driver into the pad leads and the line
    lines.append("* driver at pre {pre}, main {main}, post {post}, into the pad leads and the line".format(**TAP_SETTING))
    lines += tap_sources(vdd)
    lines += ["Iref vdd iref 50u",
              "xdrv pre preb main mainb post postb precode2 precode1 precode0 maincode4 maincode3 maincode2 "
              "maincode1 maincode0 postcode3 postcode2 postcode1 postcode0 iref txp txn vdd 0 ffe_driver",
              f"clead_p txp 0 {{{LEAD}}}", f"clead_n txn 0 {{{LEAD}}}",
              f"Vline vline 0 {vdd}", "Rline_p txp vline 50", "Rline_n txn vline 50", ""]

    stop = start + len(codes) * segment + UI / 2 + 10e-12
    saved = ["v(txp)", "v(txn)", "v(xdly.ckd)", "v(main)", "v(mainb)"]
    lines += [OPTIONS, f".tran 1p {stop:.5g} 0 {PRBS_STEP}", ".save " + " ".join(saved),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_name} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", start, segment


def prbs_mismatch(seed, codes):
    """Signed UI mismatch (even minus odd, ps) of each code's segment."""
    if not seed.capture_phases:
        raise BenchError(f"{seed.name}: no decision run gave the CKD phase for the PRBS launch")
    capture = dm.clock_phase(np.array(seed.capture_phases), CK_PERIOD, spread_limit=2e-12)
    deck, start, segment = prbs_deck(seed.corner, seed.cells_file, seed.top, codes, "prbs.dat", capture)
    seed._run("prbs.sp", deck)
    t, waves = measure.read_wrdata(seed.folder / "prbs.dat", ["v(txp)", "v(txn)", "v(xdly.ckd)", "v(main)", "v(mainb)"])
    vdd = seed.corner["vdd"]
    pad = waves["v(txp)"] - waves["v(txn)"]
    rises = measure.crossing_times(t, pad, 0.0, "rising")
    drops = measure.crossing_times(t, pad, 0.0, "falling")
    crossings = np.concatenate([rises, drops])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(drops.size, bool)])
    order = np.argsort(crossings)
    crossings, rising = crossings[order], rising[order]
    rises = measure.crossing_times(t, waves["v(xdly.ckd)"], vdd / 2, "rising")
    rises = rises[rises > start]
    if rises.size == 0:
        raise BenchError(f"{seed.name}: CKD never rises in the PRBS run")

    # One UI grid for every segment, so that even and odd stay the same UIs across codes. The
    # main tap line places the grid's parity: its UIs that start after a CKD rise are the even
    # ones. Each segment is measured over two pattern periods from two CK periods after its
    # code is set.
    tap = waves["v(main)"] - waves["v(mainb)"]
    tap_crossings = np.sort(np.concatenate([measure.crossing_times(t, tap, 0.0, "rising"),
                                            measure.crossing_times(t, tap, 0.0, "falling")]))
    used = crossings[crossings > start + 2 * CK_PERIOD]
    first = dm.pad_grid_start(tap_crossings[tap_crossings > start + CK_PERIOD], used, UI, rises[0], PATTERN_BITS)
    mismatch = []
    distortion = []
    for index in range(len(codes)):
        begin = start + index * segment
        first_index = int(math.ceil((begin + 2 * CK_PERIOD - first) / UI))
        # Keep half a UI past the segment's end, because the window's last boundary can fall in
        # the segment's last UI and its crossing a few picoseconds after the end
        inside = (crossings > begin + 2 * CK_PERIOD - UI / 2) & (crossings < begin + segment + UI / 2)
        mismatch.append(1e12 * dm.paired_mismatch(crossings[inside], UI, first, PATTERN_BITS, first_index))
        distortion.append(1e12 * dm.pulse_width_distortion(crossings[inside], rising[inside], UI, first,
                                                          PATTERN_BITS, first_index))
    return mismatch, distortion


def run_seed(corner, seed, folder, high_change=0.0):
    started = time.time()
    state = Seed(corner, seed, folder, high_change)
    name = state.name
    print(f"duty: {name}: {len(state.drawn)} devices with a threshold offset", flush=True)

    # Both locks, each from the flip code of the settled decisions
    locks = []
    flips = []
    for swap in (0, 1):
        flip = state.find_flip(swap)
        flips.append(flip)
        state.flips.append(flip)
        lock = dm.loop_lock(lambda code, f=flip: code < f)
        locks.append(lock)
        print(f"duty: {name}: SWAP {swap} flips at code {flip}, locks at {lock[0]}"
              + (" (rail)" if lock[1] else ""), flush=True)
    applied, railed = dm.combine_locks(*locks)

    # UI mismatch at the nominal and the applied code
    (untrimmed, trimmed), (_, distortion) = prbs_mismatch(state, [NOMINAL, applied])
    ripple = max(abs(value) for value, _ in state.ripples)
    ripple_peak = max(peak for _, peak in state.ripples)
    print(f"duty: {name}: code {applied}, untrimmed {untrimmed:.3f} ps, trimmed {trimmed:.3f} ps, "
          f"pulse width distortion {distortion:.3f} ps, "
          f"{state.runs} runs, {state.cpu:.1f} CPU s ({time.time() - started:.0f} s)", flush=True)
    spent = ", ".join(f"{kind} {runs} runs {seconds:.1f} s" for kind, (runs, seconds) in sorted(state.spent.items()))
    distinct = sum(len(state.decisions[swap]) for swap in (0, 1))
    decisions = state.spent.get("decide", (0, 0.0))[0]
    print(f"duty: {name}: CPU by run: {spent}; {distinct} codes decided, {state.open_runs} runs left "
          f"a decision open, {state.slow_runs} sent to the chip's WCK spacing, "
          f"{state.retries} repeated for the operating point", flush=True)
    return {"seed": seed, "name": name, "locks": [lock[0] for lock in locks], "flips": flips, "applied": applied,
            "railed": railed, "untrimmed": untrimmed, "trimmed": trimmed, "distortion": distortion, "ripple": ripple,
            "ripple_peak": ripple_peak, "trip_alone": state.trip_alone, "trip_low": state.trip_low,
            "trip_high": state.trip_high, "cpu": state.cpu, "runs": state.runs, "decision_runs": decisions,
            "decisions": {swap: sorted((code, record["stands"]) for code, record in state.decisions[swap].items())
                          for swap in (0, 1)}}


def settling_study(corner, seed, folder, code=NOMINAL, periods=20):
    """High-minus-low time of CKD and DY in each CK period from the operating point, for one
    seed (None for the nominal device) at one code and SWAP clear."""
    state = Seed(corner, seed, folder)

    # Start duty_rc settled, from two decisions, so that DY's load follows the clock alone
    initial = {node: corner["vdd"] / 2 for node in RC_NODES}
    for _ in range(2):
        record = state.decide(code, 0, initial)
        initial = record["initial"]
        print(f"duty: {state.name}: code {code}, settled {record['settled'] * 1e3:+.3f} mV, "
              f"{record['start_error'] * 1e3:.3f} mV off", flush=True)

    # WCK stays low, so that the StrongARM does not kick duty_rc
    stop = CLOCK_DELAY + periods * CK_PERIOD + 10e-12
    deck = decision_deck(corner, state.cells_file, state.top, code, 0, initial, "settle.dat", 0, stop=stop)
    state._run("settle.sp", deck)
    t, waves = measure.read_wrdata(folder / "settle.dat", ["v(xdly.ckd)", "v(dy)"])
    vdd = corner["vdd"]
    print(f"duty: {state.name}: settling at code {code}, SWAP clear: period, CKD and DY high minus low (ps)")
    for node in ("v(xdly.ckd)", "v(dy)"):
        rises = measure.crossing_times(t, waves[node], vdd / 2, "rising")
        falls = measure.crossing_times(t, waves[node], vdd / 2, "falling")
        if rises.size < periods // 2 or falls.size < periods // 2:
            raise BenchError(f"{node} crosses mid supply only {rises.size} and {falls.size} times")
    ckd = dm.high_minus_low(*[measure.crossing_times(t, waves["v(xdly.ckd)"], vdd / 2, edge) for edge in ("rising", "falling")])
    dy = dm.high_minus_low(*[measure.crossing_times(t, waves["v(dy)"], vdd / 2, edge) for edge in ("rising", "falling")])
    for period, (at, value) in enumerate(ckd, 1):
        replica = next((other for start, other in dy if abs(start - at) < CK_PERIOD / 2), math.nan)
        print(f"duty: settling {period:3d} {at * 1e12:8.1f} ps  CKD {value * 1e12:+.3f}  DY {replica * 1e12:+.3f}")
    print(f"duty: settling at {state.cpu:.1f} CPU s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("DUTY_WORKERS", "4")))
    seeds = [int(word) for word in os.environ["DUTY_SEEDS"].split(",")] if os.environ.get("DUTY_SEEDS") else SEEDS
    parser.add_argument("--seeds", type=int, nargs="*", default=seeds)
    parser.add_argument("--no-nominal", action="store_true", default=os.environ.get("DUTY_NOMINAL") == "0",
                        help="leave out the nominal device and its clock cases")
    parser.add_argument("--settling", metavar="SEED", default=os.environ.get("DUTY_SETTLING"),
                        help="print CKD's and DY's high minus low time a period for one seed or the nominal "
                             "device (nominal), then stop")
    args = parser.parse_args(argv)
    if args.workers < 1 or not args.seeds:
        raise BenchError("at least one worker and one seed are needed")
    corner = corner_from_environment()
    if args.settling is not None:
        seed = None if args.settling == "nominal" else int(args.settling)
        return settling_study(corner, seed, corner["dir"] / f"settling_{args.settling}")
    cases = {} if args.no_nominal else CASES
    print(f"duty: corner {corner['corner']}, seeds {args.seeds}, nominal cases {list(cases)}, {args.workers} workers",
          flush=True)
    print("duty: PRBS run at pre {pre}, main {main}, post {post} (tap units)".format(**TAP_SETTING), flush=True)

    # Seeds and the nominal cases share the workers
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        futures = {case: pool.submit(run_seed, corner, None, corner["dir"] / case, change)
                   for case, change in cases.items()}
        futures.update({seed: pool.submit(run_seed, corner, seed, corner["dir"] / f"seed{seed}") for seed in args.seeds})
        results = [futures[seed].result() for seed in args.seeds]
        nominal = {case: futures[case].result() for case in cases}

    # Per seed, then the worst over the seeds
    print("duty: seed  flip_clear flip_set  lock_clear lock_set applied  untrimmed_ps trimmed_ps  "
          "trip_low_mv trip_high_mv  decisions  cpu_s")
    for result in results:
        print(f"duty: {result['seed']:4d}  {result['flips'][0]:10d} {result['flips'][1]:8d}  "
              f"{result['locks'][0]:10d} {result['locks'][1]:8d} {result['applied']:7d}  "
              f"{result['untrimmed']:12.3f} {result['trimmed']:10.3f}  "
              f"{result['trip_low'] * 1e3:11.3f} {result['trip_high'] * 1e3:12.3f}  "
              f"{result['decision_runs']:9d}  {result['cpu']:5.1f}")
    trimmed, trimmed_seed = dm.worst_magnitude({r["seed"]: r["trimmed"] for r in results})
    untrimmed, untrimmed_seed = dm.worst_magnitude({r["seed"]: r["untrimmed"] for r in results})
    cpu = [r["cpu"] for r in results]
    decisions = [r["decision_runs"] for r in results]
    print(f"duty: decision runs a seed, mean {sum(decisions) / len(decisions):.1f}, most {max(decisions)}")
    print(f"duty: worst trimmed at seed {trimmed_seed}, worst untrimmed at seed {untrimmed_seed}")
    print(f"mismatch_trimmed_ps = {trimmed:.4f}")
    print(f"mismatch_untrimmed_ps = {untrimmed:.4f}")
    distortion, distortion_seed = dm.worst_magnitude({r["seed"]: r["distortion"] for r in results})
    print(f"duty: worst pulse width distortion at the applied code at seed {distortion_seed}")
    print(f"pulse_width_distortion_ps = {distortion:.4f}")
    print(f"ripple_at_sample_mv = {1e3 * max(r['ripple'] for r in results):.4f}")
    print(f"ripple_peak_mv = {1e3 * max(r['ripple_peak'] for r in results):.4f}")
    print(f"rail_locks = {sum(r['railed'] for r in results)}")
    print(f"cpu_s_per_seed_max = {max(cpu):.1f}")
    print(f"cpu_s_per_seed_mean = {sum(cpu) / len(cpu):.1f}")

    # Nominal device, then the reference clock 4 ps longer and shorter high
    for case, result in nominal.items():
        print(f"duty: {result['name']}: locks {result['locks'][0]} and {result['locks'][1]}, code {result['applied']}, "
              f"untrimmed {result['untrimmed']:+.3f} ps, trimmed {result['trimmed']:+.3f} ps, "
              f"fail {int(result['railed'])}, {result['cpu']:.1f} CPU s", flush=True)
    if "nominal" in nominal:
        result = nominal["nominal"]
        print(f"nominal_lock_clear = {result['locks'][0]}")
        print(f"nominal_lock_set = {result['locks'][1]}")
        print(f"nominal_code = {result['applied']}")
    for case in ("clock_high_plus4", "clock_high_minus4"):
        if case in nominal:
            print(f"{case}_trimmed_ps = {abs(nominal[case]['trimmed']):.4f}")
            print(f"{case}_fail = {int(nominal[case]['railed'])}")
    if nominal:
        print(f"cpu_s_nominal_max = {max(r['cpu'] for r in nominal.values()):.1f}")
    total = sum(cpu) + sum(r["cpu"] for r in nominal.values())
    print(f"duty: whole bench {total / 60:.1f} CPU minutes")

    # Statistic last, since one seed cannot give it
    mean, sigma, figure = dm.three_sigma({r["seed"]: r["trimmed"] for r in results})
    print(f"duty: trimmed over {len(results)} seeds: mean {mean:+.3f} ps, sigma {sigma:.3f} ps "
          "(sample standard deviation)")
    print(f"mismatch_trimmed_mean_ps = {mean:.4f}")
    print(f"mismatch_trimmed_sigma_ps = {sigma:.4f}")
    print(f"mismatch_3sigma_ps = {figure:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dm.DutyError, ValueError, OSError) as error:
        print(f"duty: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
