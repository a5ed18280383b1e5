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

# Decision timing: the StrongARM fires once, on a WCK rise after the clock path has run
# a few periods from its operating point.
SAMPLE_AT = float(os.environ.get("DUTY_SAMPLE_PERIODS", "3")) * CK_PERIOD + 30e-12

# Read DCC_UP 150 ps after the sample. With the junctions a decision took 105 to 123 ps at
# ss, so a read at 100 ps sent 44 % of them to the long run.
DECIDE_STOP = SAMPLE_AT + 150e-12
LONG_DECISION = 600e-12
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
MAIN_CODE = 20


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


def clock_source(name, node, vdd, inverted):
    # A B-source trapezoid has the edges of a PULSE without its breakpoints, each of which
    # would restart the time step small. The first rise starts at 20 ps, as the PULSE did.
    phase = f"(time-{CLOCK_DELAY + EDGE / 2:.6g})/{CK_PERIOD:.6g}+0.25"
    wrapped = f"({phase}-floor({phase}))"
    level = f"min(1,max(0,0.5+(0.25-abs({wrapped}-0.5))*{CK_PERIOD / EDGE:.6g}))"
    return f"{name} {node} 0 V={vdd}*" + (f"(1-{level})" if inverted else level)


def bench_top(vdd, prbs=None):
    """Instance and source lines shared by the decision and PRBS decks."""
    lines = [
        "* supply and pad clock, 10 ps edges through 50 ohm a side",
        f"Vdd vdd 0 {vdd}",
        clock_source("Bckp", "ckp_src", vdd, False),
        clock_source("Bckn", "ckn_src", vdd, True),
        "Rckp ckp_src ckp 50",
        "Rckn ckn_src ckn 50",
        "",
        "* clock buffer and trim as in clkgen, with divider stage 1 as its clock pin",
        "xbuffer ckp ckn ck ckb sp1 sp2 sn1 sn2 vdd 0 ckbuf",
        "xtrim trim6 trim5 trim4 trim3 trim2 trim1 trim0 sp1 sp2 sn1 sn2 vdd 0 dcc_trim",
        "cstage1 ck 0 {1f + 1f*wscale}",
        "cspine_ck ck 0 {4f*wscale}",
        "cspine_ckb ckb 0 {4f*wscale}",
        "",
        "* delay stage with the replica, and the detector",
        "xdly e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay",
        "cline_e e 0 {2f*wscale}",
        "cline_o o 0 {2f*wscale}",
        "cline_dy dy 0 {4f*wscale}",
        "cline_dyb dyb 0 {4f*wscale}",
        "xdet dy dyb wck dcc_up vdd 0 duty_detector",
        "cload_up dcc_up 0 {2f + 4f*wscale}",
        "Rwck wck_src wck 100",
        "cwck wck 0 {16*2f + 3f + 2f*wscale}",
    ]
    for tap in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"ctap_{tap} {tap} 0 {{2f*wscale}}")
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


def decision_deck(corner, cells_file, top, code, swap, initial, data_name, stop=DECIDE_STOP, newton=None):
    """One decision: the clock path from its operating point, duty_rc started at the given
    node voltages, and one WCK rise into the StrongARM. Newton starts from the node voltages
    in newton, when given, other than those of the sources and of duty_rc."""
    vdd = corner["vdd"]
    lines = deck_head(corner, cells_file, f"duty decision at code {code}, SWAP {swap}")
    lines += top + [""] + static_sources(vdd, code, swap)
    lines += ["* E and O held through the serializer's output impedance",
              f"Ve e_src 0 {vdd}", "Vo o_src 0 0", "Re e_src e 200", "Ro o_src o 200"]
    for tap in ("pre", "preb", "main", "mainb", "post", "postb"):
        lines.append(f"cdrv_{tap} {tap} 0 1.5f")
    lines.append(f"Vwck wck_src 0 PULSE(0 {vdd} {SAMPLE_AT - EDGE / 2:.5g} {EDGE:.5g} {EDGE:.5g} "
                 f"{CK_PERIOD * 8 - EDGE:.5g} {CK_PERIOD * 16:.5g})")
    lines.append(".ic " + " ".join(f"v({node})={initial[node]:.9g}" for node in RC_NODES))
    if newton:
        driven = RC_NODES + SOURCE_NODES + [f"trim{bit}" for bit in range(7)]
        lines += dm.nodeset_lines(newton, driven)
    saved = ["v(dy)", "v(dyb)", "v(dcc_up)"] + [f"v({node})" for node in RC_NODES] + ["v(xdly.ckd)"]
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

    def __init__(self, corner, seed, folder):
        self.corner = corner
        self.seed = seed
        self.folder = folder
        self.cpu = 0.0
        self.runs = 0
        self.retries = 0
        self.spent = {}
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)

        # Draw the mismatch: every device of the listed cells gets its own offset
        cells = corner["netlist"].read_text()
        levels = "\n".join((ROOT / "spice" / f"{level}.sp").read_text() for level in LEVELS)
        subckts = dm.read_subckts(cells + "\n" + levels)
        rng = np.random.default_rng(seed)
        vdd = corner["vdd"]
        self.top, copies, self.drawn = dm.mismatch_netlist(bench_top(vdd), subckts, MISMATCH_CELLS,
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
                print(f"duty: seed {self.seed}: {name} has no operating point, repeated {how}", flush=True)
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

    def decide(self, code, swap, initial):
        """Run one decision from the given duty_rc start and return its record."""
        name = f"decide_{code}_{swap}"
        names = ["v(dy)", "v(dyb)", "v(dcc_up)", "v(xdly.ckd)"] + [f"v({node})" for node in RC_NODES]
        vdd = self.corner["vdd"]
        start = self.newton_start(code, swap)

        # A decision close to the trip point resolves slowly, so it gets the rest of WCK's high phase
        for stop in (DECIDE_STOP, SAMPLE_AT + LONG_DECISION):
            deck = decision_deck(self.corner, self.cells_file, self.top, code, swap, initial, name + ".dat",
                                 stop, start)
            how = self._run(name + ".sp", deck)
            t, waves = measure.read_wrdata(self.folder / (name + ".dat"), names)
            final = float(waves["v(dcc_up)"][-1])
            if not 0.2 * vdd < final < 0.8 * vdd:
                break
            print(f"duty: seed {self.seed}: DCC_UP at {final:.3f} V at the end of {name}, run longer", flush=True)
        if how != "from zero":
            self.solutions[swap] = dm.parse_initial_solution((self.folder / (name + ".log")).read_text())
        a, b = self.rc

        # Steady state that the replica drives, against the state that the run reached
        sample = SAMPLE_AT + 5e-12
        ss_dy, times, ripple_dy = dm.rc_periodic(a, b, t, waves["v(dy)"], sample, CK_PERIOD)
        ss_dyb, _, ripple_dyb = dm.rc_periodic(a, b, t, waves["v(dyb)"], sample, CK_PERIOD)
        now_dy = np.array([np.interp(sample, t, waves[f"v({RC_NODES[0]})"]), np.interp(sample, t, waves[f"v({RC_NODES[1]})"])])
        now_dyb = np.array([np.interp(sample, t, waves[f"v({RC_NODES[2]})"]), np.interp(sample, t, waves[f"v({RC_NODES[3]})"])])
        settled = ss_dyb[1] - ss_dy[1]
        actual = now_dyb[1] - now_dy[1]
        off = (now_dyb - ss_dyb) - (now_dy - ss_dy)
        begin = np.array([initial[node] for node in RC_NODES])
        correction = np.concatenate([dm.initial_for(a, now_dy, ss_dy, sample), dm.initial_for(a, now_dyb, ss_dyb, sample)])
        corrected = {node: value for node, value in zip(RC_NODES, begin + correction)}

        # Aim the corrected start past the settled input read here, by the part of the error
        # that the replica's droop is expected to add
        aim = settled - PULL * float(np.sum(off))
        corrected = self.shifted(corrected, aim - settled)
        if 0.2 * vdd < final < 0.8 * vdd:
            raise BenchError(f"seed {self.seed}: DCC_UP is still moving at the end of {name} ({final:.3f} V)")
        up = final > vdd / 2
        mean_dy = float(np.mean(np.interp(np.linspace(sample - CK_PERIOD, sample, 401), t, waves["v(dy)"])))
        mean_dyb = float(np.mean(np.interp(np.linspace(sample - CK_PERIOD, sample, 401), t, waves["v(dyb)"])))
        ripple = ripple_dyb - ripple_dy
        at_sample = float(ripple[-1])
        return {"code": code, "swap": swap, "up": up, "settled": settled, "actual": actual,
                "error": actual - settled, "start_error": float(np.sum(np.abs(off))), "aim": aim,
                "mean": mean_dyb - mean_dy, "initial": corrected,
                "ripple_sample": at_sample, "ripple_peak": float(np.max(np.abs(ripple)))}

    def sweep_trip(self, common):
        """Trip point of the detector alone at the given input common mode."""
        vdd = self.corner["vdd"]
        steps = int(math.ceil(math.log2(2 * TRIP_SPAN / TRIP_FINE)))
        self._run("trip.sp", trip_deck(self.corner, self.cells_file, self.top, common, -TRIP_SPAN, TRIP_SPAN, steps))
        low, high = dm.trip_bracket(dm.parse_trip_log((self.folder / "trip.log").read_text(), vdd))
        if high - low > TRIP_FINE:
            raise BenchError(f"seed {self.seed}: the trip sweep left a bracket of {(high - low) * 1e3:.3f} mV")
        self.trip_alone = (low + high) / 2
        print(f"duty: seed {self.seed}: detector alone trips at {self.trip_alone * 1e3:+.3f} mV "
              f"(common mode {common:.3f} V)", flush=True)

    def trip(self):
        return dm.trip_estimate(self.trip_alone, self.trip_low, self.trip_high, TRIP_MARGIN)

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
            raise BenchError(f"seed {self.seed}: no decision at code {code}, SWAP {swap} stood in "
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
                                  SETTLE_VOLTS, DROOP)
        verdict = "left open" if stands is None else f"stands {'up' if stands else 'down'}"
        print(f"duty: seed {self.seed}: code {code}, SWAP {swap}: dcc_up {int(record['up'])}, input "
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
        margin = DROOP * record["start_error"]
        if record["up"]:
            self.trip_high = min(self.trip_high, record["actual"] + margin)
        else:
            self.trip_low = max(self.trip_low, record["actual"] - margin)
        if self.trip_low >= self.trip_high:
            raise BenchError(f"seed {self.seed}: the StrongARM decided down at {self.trip_low * 1e3:+.3f} mV "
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
        raise BenchError(f"seed {self.seed}: SWAP {swap} took more than {RUNS_A_FLIP} decision runs")


def pattern_bits(count):
    """The repeated PRBS7 run, count bits long."""
    run = prbs7_bits(PATTERN_OFFSET + PATTERN_BITS)[PATTERN_OFFSET:]
    return [run[k % PATTERN_BITS] for k in range(count)]


def prbs_deck(corner, cells_file, top, codes, data_name):
    """PRBS7 through the real selectors and the driver's main tap, one code a segment."""
    vdd = corner["vdd"]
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

    # even bits on E and odd bits on O, launched together on each pad clock rise
    bits = pattern_bits(2 * FILL_PERIODS + len(codes) * (SETTLE_BITS + 2 * PATTERN_BITS))
    lines.append("* PRBS7 on E and O through the serializer's output impedance")
    for name, offset in (("e", 0), ("o", 1)):
        stream = bits[offset::2]
        points = [f"0 {vdd * stream[0]}"]
        for k in range(1, len(stream)):
            at = 20e-12 + k * CK_PERIOD
            points.append(f"{at - EDGE / 2:.6g} {vdd * stream[k - 1]}")
            points.append(f"{at + EDGE / 2:.6g} {vdd * stream[k]}")
        lines.append(f"V{name} {name}_src 0 PWL({' '.join(points)})")
        lines.append(f"R{name} {name}_src {name} 200")

    # driver main tap into the pad and the line
    main = [(MAIN_CODE >> bit) & 1 for bit in range(5)]
    lines.append("* driver with the main tap alone, into the pad leads and the line")
    for bit in range(3):
        lines.append(f"Vprecode{bit} precode{bit} 0 0")
    for bit in range(4):
        lines.append(f"Vpostcode{bit} postcode{bit} 0 0")
    for bit in range(5):
        lines.append(f"Vmaincode{bit} maincode{bit} 0 {vdd * main[bit]}")
    lines += ["Iref vdd iref 50u",
              "xdrv pre preb main mainb post postb precode2 precode1 precode0 maincode4 maincode3 maincode2 "
              "maincode1 maincode0 postcode3 postcode2 postcode1 postcode0 iref txp txn vdd 0 ffe_driver",
              "clead_p txp 0 {6f*wscale}", "clead_n txn 0 {6f*wscale}",
              f"Vline vline 0 {vdd}", "Rline_p txp vline 50", "Rline_n txn vline 50", ""]

    stop = start + len(codes) * segment + 10e-12
    saved = ["v(txp)", "v(txn)", "v(xdly.ckd)"]
    lines += [OPTIONS, f".tran 1p {stop:.5g} 0 {PRBS_STEP}", ".save " + " ".join(saved),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {data_name} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", start, segment


def prbs_mismatch(seed, codes):
    """Signed UI mismatch (even minus odd, ps) of each code's segment."""
    deck, start, segment = prbs_deck(seed.corner, seed.cells_file, seed.top, codes, "prbs.dat")
    seed._run("prbs.sp", deck)
    t, waves = measure.read_wrdata(seed.folder / "prbs.dat", ["v(txp)", "v(txn)", "v(xdly.ckd)"])
    vdd = seed.corner["vdd"]
    pad = waves["v(txp)"] - waves["v(txn)"]
    rises = measure.crossing_times(t, pad, 0.0, "rising")
    drops = measure.crossing_times(t, pad, 0.0, "falling")
    crossings = np.concatenate([rises, drops])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(drops.size, bool)])
    order = np.argsort(crossings)
    crossings, rising = crossings[order], rising[order]
    falls = measure.crossing_times(t, waves["v(xdly.ckd)"], vdd / 2, "falling")
    falls = falls[falls > start]
    if falls.size == 0:
        raise BenchError(f"seed {seed.seed}: CKD never falls in the PRBS run")

    # One UI grid for every segment, so that even and odd stay the same UIs across codes.
    # A pad crossing trails the CKD edge that makes it by less than a period, so each
    # segment is measured over two pattern periods from two CK periods after its code is set.
    used = crossings[crossings > start + 2 * CK_PERIOD]
    first = dm.grid_start(used, UI, falls[0])
    mismatch = []
    distortion = []
    for index in range(len(codes)):
        begin = start + index * segment
        first_index = int(math.ceil((begin + 2 * CK_PERIOD - first) / UI))
        inside = (crossings > begin + 2 * CK_PERIOD - UI / 2) & (crossings < begin + segment)
        mismatch.append(1e12 * dm.paired_mismatch(crossings[inside], UI, first, PATTERN_BITS, first_index))
        distortion.append(1e12 * dm.pulse_width_distortion(crossings[inside], rising[inside], UI, first,
                                                          PATTERN_BITS, first_index))
    return mismatch, distortion


def run_seed(corner, seed, folder):
    started = time.time()
    state = Seed(corner, seed, folder)
    print(f"duty: seed {seed}: {len(state.drawn)} devices with a threshold offset", flush=True)

    # Both locks, each from the flip code of the settled decisions
    locks = []
    flips = []
    for swap in (0, 1):
        flip = state.find_flip(swap)
        flips.append(flip)
        state.flips.append(flip)
        lock = dm.loop_lock(lambda code, f=flip: code < f)
        locks.append(lock)
        print(f"duty: seed {seed}: SWAP {swap} flips at code {flip}, locks at {lock[0]}"
              + (" (rail)" if lock[1] else ""), flush=True)
    applied, railed = dm.combine_locks(*locks)

    # UI mismatch at the nominal and the applied code
    (untrimmed, trimmed), (_, distortion) = prbs_mismatch(state, [NOMINAL, applied])
    ripple = max(abs(value) for value, _ in state.ripples)
    ripple_peak = max(peak for _, peak in state.ripples)
    print(f"duty: seed {seed}: code {applied}, untrimmed {untrimmed:.3f} ps, trimmed {trimmed:.3f} ps, "
          f"pulse width distortion {distortion:.3f} ps, "
          f"{state.runs} runs, {state.cpu:.1f} CPU s ({time.time() - started:.0f} s)", flush=True)
    spent = ", ".join(f"{kind} {runs} runs {seconds:.1f} s" for kind, (runs, seconds) in sorted(state.spent.items()))
    distinct = sum(len(state.decisions[swap]) for swap in (0, 1))
    decisions = state.spent.get("decide", (0, 0.0))[0]
    print(f"duty: seed {seed}: CPU by run: {spent}; {distinct} codes decided, {state.open_runs} runs left "
          f"a decision open, {state.retries} repeated for the operating point", flush=True)
    return {"seed": seed, "locks": [lock[0] for lock in locks], "flips": flips, "applied": applied,
            "railed": railed, "untrimmed": untrimmed, "trimmed": trimmed, "distortion": distortion, "ripple": ripple, "ripple_peak": ripple_peak,
            "trip_alone": state.trip_alone, "trip_low": state.trip_low, "trip_high": state.trip_high, "cpu": state.cpu, "runs": state.runs,
            "decision_runs": decisions,
            "decisions": {swap: sorted((code, record["stands"]) for code, record in state.decisions[swap].items())
                          for swap in (0, 1)}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("DUTY_WORKERS", "4")))
    seeds = [int(word) for word in os.environ["DUTY_SEEDS"].split(",")] if os.environ.get("DUTY_SEEDS") else SEEDS
    parser.add_argument("--seeds", type=int, nargs="*", default=seeds)
    args = parser.parse_args(argv)
    if args.workers < 1 or not args.seeds:
        raise BenchError("at least one worker and one seed are needed")
    corner = corner_from_environment()
    print(f"duty: corner {corner['corner']}, seeds {args.seeds}, {args.workers} workers", flush=True)

    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        futures = {seed: pool.submit(run_seed, corner, seed, corner["dir"] / f"seed{seed}") for seed in args.seeds}
        results = [futures[seed].result() for seed in args.seeds]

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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dm.DutyError, ValueError, OSError) as error:
        print(f"duty: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
