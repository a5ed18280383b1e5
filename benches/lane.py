#!/usr/bin/env python3
"""bastap lane bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cores import CoreError, run_simulation  # noqa: E402
from benches import measure  # noqa: E402
from benches.flow import FlowError, launch_delay  # noqa: E402
from benches.word_source_check import harness_text  # noqa: E402

UI = 40e-12
CK_PERIOD = 2 * UI
WORD_BITS = 32
WORD_PERIOD = WORD_BITS * UI

# First-cut tap codes, in 0.25 mA units. About 14 dB of loss at 12.5 GHz leaves a
# first post-cursor near 0.4 of the cursor, so post is 0.4 of main. A small pre tap
# trims the precursor, and the 30 units (7.5 mA) stay under the 32-unit limit.
FIRST_CUT = {"pre": 2, "main": 20, "post": 8}

# Settings compared with the model besides its chosen one
AWAY = {"pre": 0, "main": 22, "post": 10}
SPARE = {"pre": 1, "main": 19, "post": 6}
TAP_BITS = {"pre": 3, "main": 5, "post": 4}
TAP_FIELDS = {"pre": "PRECODE", "main": "MAINCODE", "post": "POSTCODE"}

# Far-end receiver of the bench, and the load of the logic input on DCC_UP
RX_OHMS = 50
RX_FARADS = 150e-15
LOGIC_INPUT_FARADS = 1e-15

# Transient length of a setting run alone, and the window of compared bits at its end
# The settings of the lane run in one transient, and each setting's far_end.dat is written on the
# time axis of a run alone, with its window ending TAIL_S before STOP_S, so that every eye is read
# from its folder in the same way.
STOP_S = 10.4e-9
COMPARED_BITS = 128
TAIL_S = 0.3e-9
PHASES = 40
STARTUP_WORDS = 2
MAX_STEP_S = 1.5e-12
CLOCK_EDGE_S = CK_PERIOD / 8 / 0.6  # 10 ps from 20 to 80 %
SETTLED = 0.01

TRIM_BITS = 7

# CPU limit of one ngspice run, where the transient of three settings takes 450 to 650 CPU s
NGSPICE_CPU_S = 3600

# Solver tolerances of the operating point, and of the transient after its first picosecond
# The looser transient tolerances fail the operating point of some settings at ss, where the
# retry with rshunt=1e8 then starts the dividers in another state, so the deck changes them
# only once the transient has started.
START_TOLERANCES = "reltol=3e-3 vntol=1e-5"
TOLERANCES = "reltol=5e-3 vntol=1e-4 abstol=1e-9"
SWITCH_S = 1e-12

# Truncation tolerance of a deck with XSPICE devices
# ngspice lowers trtol from 7 to 1 for the whole circuit when the deck holds XSPICE devices
# (the word source), unless xtrtol is set. At 1 it rejected one time point in eight at ff and
# cut the step below the 1.5 ps limit at most clock edges, so the deck sets the default back.
XSPICE_TRTOL = 7

# Options that let the operating point of the whole lane converge, tried in turn
# The deck sets strict_errorhandling, so that ngspice exits when the operating point fails
# instead of resuming into a second failed attempt before the next options are tried.
START_OPTIONS = ["rshunt=1e9 gmin=1e-10", "rshunt=1e8 gmin=1e-10"]

# Line length as a multiple of the 14 dB line, read from the model's own variable
# A longer line runs longer by its added delay, so the compared window keeps its distance from
# the first PRBS7 bit at the far end.
LENGTH_VARIABLE = "BASTAP_CHANNEL_LENGTH"
LONGEST_LINE = 4
LINE_DELAY_S = 1.2e-9

# Schedule of the settings in one transient
# A compared window starts at least one pulse record after its setting's data reach the far end.
# The first sent bit reached the far end 1.52 ns into the run at tt and 1.56 ns at ss, where WCK
# first rose early in its period. A later first rise would delay it by up to a word period.
FIRST_ARRIVAL_S = 3.0e-9

# The far end lagged the pad by 1.20 ns at tt and 1.21 ns at ss on the 14 dB line, to the bench
# clock's grid. A write is requested so that it reaches the far end after the window before it
# ends, and it takes effect by one WCK period and one launch delay after its request.
EARLIEST_FAR_END_S = 1.0e-9
LATEST_FAR_END_S = 1.3e-9
WRITE_EDGE_S = 20e-12
DEFAULT_RECORD_UI = 150
LONGEST_RECORD_UI = 240

# Package, grid and on-die decoupling of the supply network, the same on VDD and on VSS
# Each rail runs from the board's ideal supply through a flip-chip bump and the package to the
# die, then through the slice's share of the on-die grid to the slice's own decoupling.
PACKAGE_OHMS = 0.02  # one bump of about 10 mOhm and its share of the package trace
PACKAGE_HENRIES = 100e-12  # one bump of about 25 pH and the slice's share of the package vias and planes
GRID_OHMS = 0.5  # slice's share of the grid from its bumps to M1, 3.5 mV a rail at the slice's 7 mA
DECAP_FARADS = 20e-12  # 6000 DECAPx10 cells of 3.32 fF each at ss, 1930 um2 beside the slice
DECAP_OHMS = 0.1  # the cells' own 0.058 ohm at ss (345 ohm each), and the array's rails
SUPPLY_VARIABLE = "supply_network"
DIE_PROBES = ["v(vdd_die)", "v(vss_die)"]
BOARD_PROBES = ["v(vdd)"]

SPICE = ROOT / "spice"
SAVED = (["v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "v(wck)", "i(vdd)", "i(vrx)"]
         + [f"v(d{bit})" for bit in range(WORD_BITS)])


class LaneError(RuntimeError):
    pass


def corner_from_environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
              "SIGNOFF_PROCESS", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise LaneError("the lane runs under signoff, which sets " + ", ".join(missing)
                        + " (run: signoff sim signoff/bastap.toml lane --corner tt)")
    process = os.environ["SIGNOFF_PROCESS"]
    launch_ps(process)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise LaneError(f"{name} names {os.environ[name]}, which does not exist")
    corner = {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "process": process,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }
    fixed = {"SIGNOFF_" + name.upper() for name in corner} | {"SIGNOFF_TEMP", "SIGNOFF_SEED"}
    for name, value in os.environ.items():
        if name.startswith("SIGNOFF_") and name not in fixed:
            corner[name[len("SIGNOFF_"):].lower()] = value
    corner["channel_length"] = channel_length()
    return corner


def channel_length():
    """Line length from the environment, 1 when the variable is unset."""
    text = os.environ.get(LENGTH_VARIABLE)
    if text is None:
        return 1.0
    example = "give the line as a multiple of the 14 dB line, for example 1.25, or unset it"
    if not text.strip():
        raise LaneError(f"{LENGTH_VARIABLE} is set but empty; {example}")
    try:
        length = float(text)
    except ValueError:
        raise LaneError(f"{LENGTH_VARIABLE}='{text}' is not a number; {example}") from None
    if not math.isfinite(length) or not 0 < length <= LONGEST_LINE:
        raise LaneError(f"{LENGTH_VARIABLE}={text.strip()} is out of range: the line must be above 0 "
                        f"and at most {LONGEST_LINE} times the 14 dB line")
    return length


def lane_stop(length):
    return STOP_S + max(0.0, length - 1) * LINE_DELAY_S


def parse_codes(text):
    try:
        pre, main, post = (int(field) for field in text.split(","))
    except ValueError:
        raise LaneError(f"codes '{text}' must be three integers PRE,MAIN,POST") from None
    return check_taps({"pre": pre, "main": main, "post": post})


def check_taps(taps):
    for name, value in taps.items():
        if not 0 <= value < 2 ** TAP_BITS[name]:
            raise LaneError(f"{name} code {value} does not fit in {TAP_BITS[name]} bits")
    if sum(taps.values()) > 32:
        raise LaneError(f"tap codes {taps} exceed 32 units (8 mA)")
    return dict(taps)


def code_bits(name, value):
    width = TAP_BITS[name]
    if not 0 <= value < 2 ** width:
        raise LaneError(f"{name} code {value} does not fit in {width} bits")
    return {f"{TAP_FIELDS[name]}{bit}": (value >> bit) & 1 for bit in range(width)}


def subckt_ports(path, name):
    """Ports of .subckt name in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise LaneError(f"{path} has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def level_files(tops):
    """The files under spice/ that define tops and every subcircuit that they use."""
    defined, uses = {}, {}
    for path in sorted(SPICE.glob("*.sp")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
            name = match.group(1).lower()
            defined[name] = path
            uses[name] = {[word for word in line.split() if "=" not in word][-1].lower()
                          for line in match.group(2).splitlines() if line[:1] in ("x", "X")}
    needed, files, pending = set(), [], [top.lower() for top in tops]
    while pending:
        name = pending.pop()
        if name in needed or name not in defined:
            continue
        needed.add(name)
        pending += sorted(uses[name])
        if defined[name] not in files:
            files.append(defined[name])
    missing = [top for top in tops if top.lower() not in defined]
    if missing:
        raise LaneError(f"no file under {SPICE} defines {', '.join(missing)}")
    return sorted(files)


def trim_levels(trim, width):
    """Level of each TRIM pin for a trim code, TRIM0 the least significant bit."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim < 2 ** width:
        raise LaneError(f"trim code {trim!r} does not fit in the top's {width} trim bits")
    return {f"TRIM{bit}": (int(trim) >> bit) & 1 for bit in range(width)}


def top_connections(ports, taps, vdd, trim, written=False):
    """Net of every top-level pin, and the static sources that the lane adds for them.

    With written set, the tap code pins get no static source, because the code registers drive them.
    """
    trims = sorted((port for port in ports if re.fullmatch(r"TRIM\d+", port, re.I)),
                   key=lambda port: -int(port[4:]))
    if [int(port[4:]) for port in trims] != list(range(len(trims) - 1, -1, -1)) or not trims:
        raise LaneError(f"the top's trim pins {trims} are not TRIMn down to TRIM0")

    # Hold the trim code that the logic found, with the replica in its mission polarity
    levels = trim_levels(trim, len(trims))
    for name, value in taps.items():
        levels.update(code_bits(name, value))
    levels["SWAP"] = 0

    nets, sources = [], []
    fixed = {"CKP": "ckp", "CKN": "ckn", "IREF": "iref", "WCK": "wck", "TXP": "txp", "TXN": "txn",
             "VDD": "vdd", "VSS": "0", "DCC_UP": "dcc_up"}
    for port in ports:
        key = port.upper()
        if key in fixed:
            nets.append(fixed[key])
        elif re.fullmatch(r"D([0-9]|[12][0-9]|3[01])", key):
            nets.append(key.lower())
        elif key in levels:
            nets.append(key.lower())
            if not (written and re.fullmatch(r"(PRE|MAIN|POST)CODE\d+", key)):
                sources.append(f"V{key.lower()} {key.lower()} 0 {vdd if levels[key] else 0}")
        else:
            raise LaneError(f"the top has a pin {port} that the lane does not know")
    missing = [pin for pin in ["CKP", "CKN", "IREF", "WCK", "TXP", "TXN", "VDD", "VSS"]
               + [f"D{bit}" for bit in range(WORD_BITS)] + [key for key in levels if key != "SWAP"]
               if pin not in {port.upper() for port in ports}]
    if missing:
        raise LaneError(f"the top lacks the pins {', '.join(missing)}")
    if "DCC_UP" in {port.upper() for port in ports}:
        sources.append(f"Cdcc_up dcc_up 0 {LOGIC_INPUT_FARADS:.3g}")
    return nets, sources


def code_registers(settings, requests, launch, vdd):
    """Code pins driven by registers on WCK, each loaded from a request that changes at a stated time.

    settings[0] holds from the start, and settings[k] is requested at requests[k - 1]. Each register
    takes its request at the first WCK rise after it, and its output crosses mid-rail one launch delay
    (ps) after that WCK crossing, with the edge of a register's output. The marker code_write changes
    at every write, so that the run shows when each one took effect.
    """
    settings = [check_taps(taps) for taps in settings]
    if len(requests) != len(settings) - 1 or any(later <= earlier for earlier, later in zip(requests, requests[1:])):
        raise LaneError(f"{len(settings)} settings need {len(settings) - 1} rising request times, got {list(requests)}")
    if requests and requests[0] <= WRITE_EDGE_S:
        raise LaneError(f"the first write is requested at {requests[0] * 1e9:.4f} ns, before the run has started")
    levels = {}
    for name in TAP_BITS:
        bits = [code_bits(name, taps[name]) for taps in settings]
        for pin in bits[0]:
            levels[pin.lower()] = [values[pin] for values in bits]
    levels["code_write"] = [index % 2 for index in range(len(settings))]

    # Request each setting at its time
    lines = []
    for pin, values in levels.items():
        points = [f"0 {values[0] * vdd:.6g}"]
        for time, before, after in zip(requests, values, values[1:]):
            points += [f"{time:.6g} {before * vdd:.6g}", f"{time + WRITE_EDGE_S:.6g} {after * vdd:.6g}"]
        lines.append(f"Vrequest_{pin} request_{pin} 0 PWL({' '.join(points)})")

    # Load the registers on WCK and drive the pins with their outputs
    # The bridges add 1 ps each and the output edge half of its 20 ps, which the clock delay takes off.
    pins = list(levels)
    delay = launch * 1e-12 - 2e-12 - WRITE_EDGE_S / 2
    lines += ["Acode_sense [wck " + " ".join(f"request_{pin}" for pin in pins) + "] [code_clock "
              + " ".join(f"code_next_{pin}" for pin in pins) + "] code_sense",
              ".model code_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"]
    lines += [f"Acode_{pin} code_next_{pin} code_clock null null code_held_{pin} null code_register{values[0]}"
              for pin, values in levels.items()]
    lines += [f".model code_register{value} d_dff clk_delay={delay:.6g} set_delay=1p reset_delay=1p "
              f"rise_delay=1p fall_delay=1p ic={value}" for value in (0, 1)]
    lines += ["Acode_drive [" + " ".join(f"code_held_{pin}" for pin in pins) + "] [" + " ".join(pins)
              + "] code_drive",
              f".model code_drive dac_bridge out_low=0 out_high={{vdd}} t_rise={WRITE_EDGE_S:.6g} "
              f"t_fall={WRITE_EDGE_S:.6g}"]
    return lines


def clock_source(name, node, inverted, start=0.0):
    # A B-source trapezoid has the edges of a PULSE without its breakpoints, each of which
    # would restart the time step small. Its first rise starts at start.
    phase = f"(time-{start + CLOCK_EDGE_S / 2:.6g})/{CK_PERIOD:.6g}+0.25"
    wrapped = f"({phase}-floor({phase}))"
    level = f"min(1,max(0,0.5+(0.25-abs({wrapped}-0.5))*{CK_PERIOD / CLOCK_EDGE_S:.6g}))"
    return f"{name} {node} 0 V={{vdd}}*" + (f"(1-{level})" if inverted else level)


def launch_ps(process):
    """The logic's launch delay at a process corner, from the flow's clock-to-output."""
    try:
        return launch_delay(process)
    except FlowError as error:
        raise LaneError(str(error)) from None


def supply_lines(network):
    """The deck's supplies, with the package, grid and decoupling when network is set."""
    lines = ["Vdd vdd 0 {vdd}", "Vlogic vddl 0 {vdd}", "Vrx vrx 0 {vdd}", ""]
    if not network:
        return lines
    return lines + [
        "* Feed the die through the package and the slice's share of the grid",
        f"Rpackage_vdd vdd vdd_package {PACKAGE_OHMS:.6g}",
        f"Lpackage_vdd vdd_package vdd_bump {PACKAGE_HENRIES:.6g}",
        f"Rgrid_vdd vdd_bump vdd_die {GRID_OHMS:.6g}",
        f"Rpackage_vss 0 vss_package {PACKAGE_OHMS:.6g}",
        f"Lpackage_vss vss_package vss_bump {PACKAGE_HENRIES:.6g}",
        f"Rgrid_vss vss_bump vss_die {GRID_OHMS:.6g}",
        f"Cdecap vdd_die decap {DECAP_FARADS:.6g}",
        f"Rdecap decap vss_die {DECAP_OHMS:.6g}",
        ""]


def die_connections(ports, nets, sources):
    """Move the slice's rails onto the die's nodes, and the static code lines onto the die's ground."""
    nets = ["vdd_die" if port.upper() == "VDD" else "vss_die" if port.upper() == "VSS" else net
            for port, net in zip(ports, nets)]
    moved = []
    for line in sources:
        fields = line.split()
        if len(fields) < 4 or fields[2] != "0":
            raise LaneError(f"the static source '{line}' is not referenced to node 0")
        moved.append(" ".join(fields[:2] + ["vss_die"] + fields[3:]))
    return nets, moved


def lane_deck(corner, taps, trim, stop=STOP_S, probes=(), start=START_OPTIONS[0], writes=()):
    """The lane's deck at taps, then at each setting of writes, a list of (request time, taps)."""
    taps = check_taps(taps)
    launch = launch_ps(corner["process"])
    data = " ".join(f"D{bit}" for bit in range(WORD_BITS))
    ports = subckt_ports(SPICE / "bastap.sp", "bastap")
    nets, sources = top_connections(ports, taps, corner["vdd"], trim, written=bool(writes))
    network = corner.get("die_supply") == "network"
    if network:
        nets, sources = die_connections(ports, nets, sources)
    length = corner.get("channel_length", 1.0)
    line = "" if length == 1 else f" length={length:.6g}"

    title = f"* bastap lane at {corner['corner']}, trim code {trim}"
    if line:
        title += f", line {length:.6g} times the 14 dB line"
    if network:
        title += ", behind the package and grid"
    lines = [title, ""]
    lines += [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {path}" for path in level_files(["bastap", "channel"])]
    lines += [".include word_source.sp", ""]

    # Supply the slice, the logic's buffers and the far-end receiver
    lines += supply_lines(network)

    # Drive the bench clock through 50 ohm per side
    lines += [clock_source("Bckp", "ckp_src", False), clock_source("Bckn", "ckn_src", True),
              "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50", ""]

    # Hold the static codes from the logic's registers
    lines += sources + [f"Iref {'vdd_die' if network else 'vdd'} iref 50u", ""]

    # Write the tap codes between settings
    if writes:
        requests = [time for time, _ in writes]
        lines += code_registers([taps] + [later for _, later in writes], requests, launch, corner["vdd"]) + [""]

    # Launch the word from the logic
    lines += [f"Xword wck {data} vddl 0 word_source launch={launch}p", ""]

    # Connect the slice, channel and far end
    lines += ["Xdut " + " ".join(nets) + " bastap"]
    lines += ["Xchannel txp txn rxp rxn channel" + line,
              f"Rrxp rxp vrx {RX_OHMS}", f"Rrxn rxn vrx {RX_OHMS}",
              f"Crxp rxp 0 {RX_FARADS}", f"Crxn rxn 0 {RX_FARADS}", ""]

    saved = SAVED + (["v(code_write)"] if writes else []) + list(probes)
    # Start from the operating point of the whole lane
    # The dynamic nodes of the dividers and flip-flops have no DC path, so rshunt gives every
    # node 1 GOhm to ground (0.7 nA at VDD), and a gmin of 0.1 nS helps the StrongARM's
    # latch through gmin stepping. The driver's bias line and the channel then start settled,
    # which a start from zero (uic) would leave them far from for tens of nanoseconds.
    lines += [".save " + " ".join(saved),
              f".options klu {START_TOLERANCES} {start}",
              f".tran 1p {stop:.4g} 0 {MAX_STEP_S:.4g}",
              ".control",
              "set strict_errorhandling",
              f"set xtrtol={XSPICE_TRTOL}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"stop when time > {SWITCH_S:.4g}",
              "run",
              "delete all",
              f"option {TOLERANCES}",
              "resume",
              "rusage all",
              "wrdata lane.dat " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise LaneError(f"the ASAP7 BSIM-CMG model is not at {osdi}; set PDK_ROOT")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {osdi}\n")


FATAL = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*doAnalyses: |.*[Ff]atal)", re.M)

# The deck pauses once to change its tolerances, and ngspice reports the pause with a doAnalyses
# line (which can repeat a message left from the operating point) and "run simulation interrupted".
PAUSE = re.compile(r"^doAnalyses: [^\n]*\n\s*run simulation interrupted\n", re.M)


def run_ngspice(folder, deck_name):
    log = folder / (Path(deck_name).stem + ".log")
    try:
        with open(log, "w") as output:
            result = run_simulation(["ngspice", "-b", deck_name], NGSPICE_CPU_S, urgent=True, cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    except CoreError as error:
        raise LaneError(f"{error}; see {log}") from None
    text = log.read_text(errors="replace")

    # Read the log too, because ngspice can exit 0 after an aborted transient
    problem = FATAL.search(PAUSE.sub("", text, count=1))
    if result.returncode != 0 or problem:
        tail = "\n".join(text.splitlines()[-15:])
        raise LaneError(f"ngspice failed on {deck_name} (exit {result.returncode}); see {log}\n{tail}")
    return text


SOLVER_COUNTS = {"time_points": "Transient timepoints", "rejected": "Rejected timepoints",
                 "iterations": "Transient iterations"}


def solver_counts(text):
    """ngspice's own transient counters, from the rusage report in a log."""
    counts = {}
    for name, label in SOLVER_COUNTS.items():
        match = re.search(rf"^{label} = (\d+)\s*$", text, re.M)
        if not match:
            raise LaneError(f"the ngspice log has no line '{label} = N'")
        counts[name] = int(match.group(1))
    return counts


def sent_bits(t, waves, vdd):
    # Take each word as rank 0 captures it, just before WCK rises
    edges = measure.crossing_times(t, waves["v(wck)"], vdd / 2, "rising")
    edges = edges[(edges > 20e-12) & (edges < t[-1])]
    if edges.size < 4:
        raise LaneError(f"WCK rose only {edges.size} times; the divider did not run")
    capture = edges - 10e-12
    columns = [measure.resample(t, waves[f"v(d{bit})"], capture) > vdd / 2 for bit in range(WORD_BITS)]
    words = np.array(columns, dtype=int).T
    return edges, words.reshape(-1)


def measure_window(t, waves, vdd, first, stop, delay=LINE_DELAY_S):
    """Figures of the setting whose compared window starts at first, the sent bits after the start-up words,
    the failures, and the time at which the first compared bit left the pad."""
    edges, sent = sent_bits(t, waves, vdd)
    failures = []
    if t[-1] < stop * (1 - 1e-6):
        failures.append(f"the transient ended at {t[-1] * 1e9:.4f} ns, before its stop time of {stop * 1e9:.4f} ns")

    # Leave out the start-up words, which carry the reset and the seed, and check the rest
    every = sent
    sent = sent[STARTUP_WORDS * WORD_BITS:]
    broken = measure.prbs_violations(sent)
    if broken.size:
        raise LaneError(f"the sent bits break the PRBS7 recurrence at {broken.size} bits, "
                        f"first at sent bit {broken[0] + STARTUP_WORDS * WORD_BITS}")

    # Sample the far end on the bench clock's grid, one guard UI either side
    differential = waves["v(rxp)"] - waves["v(rxn)"]
    count = min(COMPARED_BITS, int(np.floor((t[-1] - first) / UI + 1e-9)) - 1)
    if count < 8:
        raise LaneError(f"only {max(count, 0)} UIs of the compared window from {first * 1e9:.4f} ns were simulated")
    samples = measure.sample_phases(t, differential, UI, first - UI, count + 2, PHASES)

    # Align each phase on its own and decide at the best phase
    found = measure.phase_eye(samples, sent, min_bits=min(32, count))
    if found.inverted:
        raise LaneError("the far end carries the sent bits inverted")
    last = first + count * UI

    # Take the slice's side of the window where the compared bits left the pad
    # The far end lags the pad by the line's delay (s), so the slice's supply, the pad and rank 0
    # are read that much earlier than the far end. A write that follows the window may then reach
    # the pad before the window ends at the far end.
    early, late = first - delay, last - delay
    if early < t[0] or not np.any(edges > early):
        raise LaneError(f"the slice's side of the window from {early * 1e9:.4f} ns was not simulated")

    # Sum the energy over the whole word periods inside each side of the window
    # The far-end termination carries part of the driver's current, so its supply is
    # counted with the slice's. The logic's buffers and the bench clock source are not.
    def whole_words(start, stop):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise LaneError("no whole word period lies inside the compared window for the energy")
        return inside[0], inside[-1], int(round((inside[-1] - inside[0]) / WORD_PERIOD)) * WORD_BITS

    slice_words, far_words = whole_words(early, late), whole_words(first, last)
    energy = (measure.energy_per_bit(t, -waves["i(vdd)"], vdd, *slice_words)
              + measure.energy_per_bit(t, -waves["i(vrx)"], vdd, *far_words))

    # Check that the bias had settled over the compared window
    # The far-end termination's supply carries about half of the tail current and none of
    # the switching current of the logic and clocks, which moves by several percent with the
    # data, so it shows the bias settling alone. The slice's supply is reported beside it.
    drift = measure.supply_drift(t, -waves["i(vrx)"], first, last)
    own = measure.supply_drift(t, -waves["i(vdd)"], early, late)
    total = abs(own.last + drift.last - own.first - drift.first) / (own.first + drift.first)
    if drift.fraction > SETTLED:
        failures.append(f"the tail supply current moved by {drift.fraction * 100:.2f} % from the first to the "
                        f"last quarter of the compared window ({drift.first * 1e3:.4f} to "
                        f"{drift.last * 1e3:.4f} mA), more than {SETTLED * 100:.0f} %")

    # Time rank 0's D against WCK inside the slice's side of the window
    # Rank 0 reads A straight through while WCK is low and latches B until WCK rises, so D must
    # settle before WCK falls and hold past WCK rising.
    data_edges = np.sort(np.concatenate([
        measure.crossing_times(t, waves[f"v(d{bit})"], vdd / 2, "both") for bit in range(WORD_BITS)]))
    falls = measure.crossing_times(t, waves["v(wck)"], vdd / 2, "falling")
    rises = edges[(edges > max(early, edges[1])) & (edges < late)]
    setup = measure.setup_hold(falls[(falls > max(early, edges[1])) & (falls < late)], data_edges).setup
    hold = measure.setup_hold(rises, data_edges).hold

    # Time the pad against the launches of the words whose bits it sends inside the window
    # A word leaves the pad about a word period after its launch, so the words launched from
    # three word periods before the window serve every pad crossing inside it.
    launches = measure.word_launches(edges, data_edges)
    words_in = np.flatnonzero((launches > early - 3 * WORD_PERIOD) & (launches < late)) + 1
    words_in = words_in[words_in >= STARTUP_WORDS]
    if words_in.size < 2:
        raise LaneError("fewer than two words were launched for the compared window")
    inside = (t >= early) & (t <= late)
    pad = waves["v(txp)"] - waves["v(txn)"]
    latency = measure.word_latency(edges[words_in[0] - 1:words_in[-1] + 1], data_edges,
                                   every[words_in[0] * WORD_BITS:(words_in[-1] + 1) * WORD_BITS],
                                   t[inside], pad[inside], UI)

    # Time the first compared bit at the pad, from its word's launch
    # PRBS7 repeats every 127 bits, so the alignment gives the bit only to a period. The bit is the
    # one that left the pad nearest the stated delay (s) before the window, which is far closer to
    # it than a period.
    candidates = np.arange(found.lag + STARTUP_WORDS * WORD_BITS, launches.size * WORD_BITS + WORD_BITS, 127)
    candidates = candidates[(candidates >= WORD_BITS) & (candidates // WORD_BITS <= launches.size)]
    if candidates.size == 0:
        raise LaneError("the first compared bit belongs to no launched word")
    departures = launches[candidates // WORD_BITS - 1] + latency + (candidates % WORD_BITS) * UI
    pick = int(np.argmin(np.abs(first - departures - delay)))
    first_bit, departure = int(candidates[pick]), float(departures[pick])

    figures = {
        "errors": found.errors,
        "bits": found.bits,
        "eye_height_mv": found.eye.height * 1e3,
        "eye_width_ui": found.eye.width_ui,
        "energy_pj": energy * 1e12,
        "rank0_setup_ps": setup * 1e12,
        "rank0_hold_ps": hold * 1e12,
        "latency_ui": latency / UI,
        "sample_phase_ui": found.eye.phase / PHASES,
        "supply_drift_pct": drift.fraction * 100,
        "total_supply_drift_pct": total * 100,
        "first_sent_bit": first_bit,
        "pad_to_far_end_ps": (first - departure) * 1e12,
    }
    return figures, sent, failures, departure


def write_eye(folder, t, waves, first, sent, title, shift=0.0):
    """Leave the far-end waveform, the sent bits and the eye diagram in the run folder.

    With shift, far_end.dat holds STOP_S of the far end from shift on, with its time counted from
    shift, and the eye is drawn from first - shift.
    """
    from benches import plot_eye

    differential = waves["v(rxp)"] - waves["v(rxn)"]
    if shift:
        kept = (t >= shift) & (t <= shift + STOP_S)
        t, differential = t[kept] - shift, differential[kept]
    rows = "\n".join(f"{time:.15e} {value:.9e}" for time, value in zip(t, differential))
    (folder / "far_end.dat").write_text("time v(rxp,rxn)\n" + rows + "\n")
    (folder / "sent.txt").write_text("".join(str(bit) for bit in sent) + "\n")
    status = plot_eye.main([str(folder / "far_end.dat"), "v(rxp,rxn)", "--ui", str(UI), "--start", str(first - shift),
                            "--count", str(COMPARED_BITS), "--phases", str(PHASES),
                            "--bits", str(folder / "sent.txt"), "--run", title,
                            "--output", str(folder / "eye.png")])
    if status != 0:
        raise LaneError(f"the eye plot of {folder} could not be written")


def run_setting(corner, folder, taps, trim, stop=STOP_S, probes=(), writes=()):
    """Run the transistor lane at one tap setting in its own folder, then at each write's setting."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "word_source.sp").write_text(harness_text(folder))
    print(f"lane: {corner['corner']} pre {taps['pre']} main {taps['main']} post {taps['post']} trim {trim} "
          f"in {folder}", flush=True)
    for request, later in writes:
        print(f"lane: then pre {later['pre']} main {later['main']} post {later['post']}, "
              f"requested at {request * 1e9:.3f} ns", flush=True)
    started = time.time()

    # Try the start options in turn while the operating point fails to converge
    for attempt, start in enumerate(START_OPTIONS, start=1):
        (folder / "lane.sp").write_text(lane_deck(corner, taps, trim, stop, probes, start, writes))
        try:
            log = run_ngspice(folder, "lane.sp")
            break
        except LaneError:
            log = (folder / "lane.log").read_text(errors="replace")
            if "operating point could not be simulated" not in log or attempt == len(START_OPTIONS):
                raise
            (folder / f"lane_start{attempt}.log").write_text(log)
            print(f"lane: {folder.name}: the operating point failed with {start}, retrying", flush=True)
    counts = solver_counts(log)
    print(f"lane: {folder.name} took {time.time() - started:.0f} s, {counts['time_points']} time points "
          f"({counts['rejected']} rejected), {counts['iterations']} transient iterations", flush=True)
    return folder


def ceil_ui(time):
    """The first time on the bench clock's UI grid at or after time."""
    return math.ceil(time / UI - 1e-6) * UI


class Schedule(NamedTuple):
    record_ui: int
    requests: tuple
    windows: tuple
    stop: float


def plan_schedule(count, record_ui, length=1.0, launch=0.0):
    """Write requests, compared windows and stop time of count settings in one transient.

    The first window starts one pulse record after the latest arrival of the first sent bit. Each
    later setting is requested so that its write, one launch delay (s) or more after the request,
    reaches the far end after the window before it and its guard UI. The write takes effect by one
    WCK period and one launch delay after its request, and its window starts one pulse record after
    the latest time at which the write reaches the far end.
    """
    if isinstance(record_ui, bool) or not isinstance(record_ui, (int, np.integer)) or record_ui < 1:
        raise LaneError(f"a pulse record of {record_ui!r} UI cannot place the compared windows")
    if count < 1:
        raise LaneError("the lane needs at least one setting")
    record = int(record_ui) * UI
    windows = [ceil_ui(FIRST_ARRIVAL_S + max(0.0, length - 1) * LINE_DELAY_S + record)]
    requests = []
    for _ in range(count - 1):
        ended = windows[-1] + (COMPARED_BITS + 1) * UI
        requests.append(ended - EARLIEST_FAR_END_S * length - launch)
        written = requests[-1] + WRITE_EDGE_S + WORD_PERIOD + launch
        windows.append(ceil_ui(written + LATEST_FAR_END_S * length + record))
    return Schedule(int(record_ui), tuple(requests), tuple(windows), windows[-1] + COMPARED_BITS * UI + TAIL_S)


def check_schedule(schedule, index, figures, departure, writes):
    """Failures of setting index when its window starts less than a pulse record after its data reached the far end.

    writes holds the times at which the code_write marker changed. The first setting's data are its
    first sent bit, and a later setting's data its write. The window of every setting but the last
    must also leave the pad before the next write.
    """
    failures = []
    record = schedule.record_ui * UI
    if index == 0:
        if figures["first_sent_bit"] < schedule.record_ui:
            failures.append(f"setting 1's window starts {figures['first_sent_bit']} UI after the first sent bit "
                            f"reached the far end, within the pulse record of {schedule.record_ui} UI")
    else:
        write = writes[index - 1]
        if departure - write < record - 1e-15:
            failures.append(f"setting {index + 1}'s window starts {(departure - write) / UI:.1f} UI after its write "
                            f"reached the far end, within the pulse record of {schedule.record_ui} UI")
    if index + 1 < len(schedule.windows):
        if departure + figures["bits"] * UI > writes[index]:
            failures.append(f"setting {index + 1}'s window still leaves the pad at the write of setting "
                            f"{index + 2} ({writes[index] * 1e9:.4f} ns)")
    return failures


def write_times(t, waves, vdd, schedule, launch):
    """Times at which the writes took effect, each between its request and one WCK period and launch later."""
    if not schedule.requests:
        return []
    writes = measure.crossing_times(t, waves["v(code_write)"], vdd / 2, "both")
    if writes.size != len(schedule.requests):
        raise LaneError(f"the code registers wrote {writes.size} times, not the {len(schedule.requests)} "
                        "writes that the schedule requested")
    latest = WRITE_EDGE_S + WORD_PERIOD + launch + WRITE_EDGE_S
    for number, (write, request) in enumerate(zip(writes, schedule.requests), start=2):
        if not request < write <= request + latest:
            raise LaneError(f"the write of setting {number} took effect at {write * 1e9:.4f} ns, outside its "
                            f"request at {request * 1e9:.4f} ns and one WCK period and launch delay after it")
    return [float(write) for write in writes]


def measure_settings(t, waves, vdd, schedule, launch, length=1.0):
    """Figures and failures of every setting of a one-transient run in its own window, with its sent bits."""
    writes = write_times(t, waves, vdd, schedule, launch)
    results = []
    for index, first in enumerate(schedule.windows):
        figures, sent, failures, departure = measure_window(t, waves, vdd, first, schedule.stop,
                                                            LINE_DELAY_S * length)
        failures += check_schedule(schedule, index, figures, departure, writes)
        figures["window_ns"] = first * 1e9
        if index:
            figures["write_ns"] = writes[index - 1] * 1e9
        results.append((figures, failures, sent))
    return results


def evaluate(corner, folder, settings, schedule):
    """Measure every setting of a one-transient run, and leave its far end and eye in folder/sN."""
    saved = SAVED + (["v(code_write)"] if len(settings) > 1 else [])
    t, waves = measure.read_wrdata(folder / "transient" / "lane.dat", saved)
    found = measure_settings(t, waves, corner["vdd"], schedule, launch_ps(corner["process"]) * 1e-12,
                             corner.get("channel_length", 1.0))

    # Write each setting's far end on the time axis of a run alone, its window where that run's ends
    shown = np.floor((STOP_S - TAIL_S) / UI) * UI - COMPARED_BITS * UI
    for index, (taps, first, (_, _, sent)) in enumerate(zip(settings, schedule.windows, found), start=1):
        setting = folder / f"s{index}"
        setting.mkdir(parents=True, exist_ok=True)
        write_eye(setting, t, waves, first, sent,
                  f"lane at {corner['corner']}, pre {taps['pre']} main {taps['main']} post {taps['post']}, "
                  f"transistors, window from {first * 1e9:.2f} ns", shift=first - shown)
        print(f"lane: s{index}/far_end.dat starts at {(first - shown) * 1e9:.2f} ns of the transient", flush=True)
    return [(figures, failures) for figures, failures, _ in found]


def run_lane(corner, settings, trim, record_ui, stop=None, probes=(), measure_runs=True):
    """Run the lane at each setting in turn in one transient, with a tap write between settings, and measure each."""
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    launch = launch_ps(corner["process"]) * 1e-12
    schedule = plan_schedule(len(settings), record_ui, corner.get("channel_length", 1.0), launch)
    stop = schedule.stop if stop is None else stop
    print(f"lane: pulse record {schedule.record_ui} UI; windows of {COMPARED_BITS} UI from "
          + ", ".join(f"{first * 1e9:.2f} ns" for first in schedule.windows)
          + (", writes requested at " + ", ".join(f"{time * 1e9:.2f} ns" for time in schedule.requests)
             if schedule.requests else "")
          + f"; stop at {stop * 1e9:.2f} ns", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_setting(corner, folder / "transient", settings[0], trim, stop, probes,
                list(zip(schedule.requests, settings[1:])))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    counted = f"{len(settings)} settings" if len(settings) > 1 else "1 setting"
    print(f"lane: ngspice took {cpu:.0f} CPU s for {counted} in one transient of {stop * 1e9:.2f} ns", flush=True)
    results = evaluate(corner, folder, settings, schedule) if measure_runs else []
    return results, cpu, stop / UI


def record_from_model(model):
    """The model's pulse record in UI."""
    try:
        record = model["figures"]["pulse_record_ui"]
    except (KeyError, TypeError):
        raise LaneError("the model printed no pulse_record_ui, so the compared windows cannot be placed") from None
    if isinstance(record, float) and record.is_integer():
        record = int(record)
    if isinstance(record, bool) or not isinstance(record, (int, np.integer)) or not 0 < record <= LONGEST_RECORD_UI:
        raise LaneError(f"the model's pulse record of {record!r} UI is not a whole number from 1 to "
                        f"{LONGEST_RECORD_UI}")
    return int(record)


def model_module():
    if not (ROOT / "benches" / "model_bench.py").is_file():
        raise LaneError("benches/model_bench.py is missing, so the model cannot choose the codes; "
                        "run the transistor lane at given codes with --codes PRE,MAIN,POST")
    from benches import model_bench
    return model_bench


def call_model(corner, settings):
    try:
        return model_module().run_model(corner, corner["dir"] / "model", settings)
    except LaneError:
        raise
    except Exception as error:
        raise LaneError(f"the model failed: {type(error).__name__}: {error}") from error


def comparison_settings(chosen):
    """The chosen codes first, then one setting well away from them and the first cut."""
    others = [setting for setting in (AWAY, FIRST_CUT, SPARE) if setting != chosen]
    return [dict(chosen)] + others[:2]


def lane_figures(results, settings, cpu, uis, model_eyes=None, model_widths=None):
    figures = {name: value for name, value in results[0][0].items() if name not in ("window_ns", "write_ns")}
    failures = list(results[0][1])
    for index, ((found, problems), taps) in enumerate(zip(results, settings), start=1):
        figures[f"errors_s{index}"] = found["errors"]
        figures[f"eye_mv_s{index}"] = found["eye_height_mv"]
        figures[f"eye_width_ui_s{index}"] = found["eye_width_ui"]
        figures[f"supply_drift_pct_s{index}"] = found["supply_drift_pct"]
        for name in ("write_ns", "window_ns"):
            if name in found:
                figures[f"{name}_s{index}"] = found[name]
        for name, value in taps.items():
            figures[f"{name}_code_s{index}"] = value
        if index > 1:
            failures += [f"setting {index}: {problem}" for problem in problems]
    for name, value in settings[0].items():
        figures[f"{name}_code"] = value
    if model_eyes is not None:
        errors = []
        for index, (found, model_eye) in enumerate(zip(results, model_eyes), start=1):
            figures[f"model_eye_mv_s{index}"] = model_eye
            if model_widths is not None:
                figures[f"model_eye_width_ui_s{index}"] = model_widths[index - 1]
            transistor = found[0]["eye_height_mv"]
            if transistor <= 0:
                failures.append(f"setting {index} has a closed transistor eye ({transistor:.2f} mV), "
                                "so the model cannot be compared with it")
                continue
            errors.append(abs(model_eye - transistor) / transistor * 100)
        if errors:
            figures["model_error_pct"] = max(errors)
    figures["cpu_s_per_bit"] = cpu / uis
    figures["cpu_s"] = cpu
    return figures, failures


def model_trim(model):
    """The trim code that the logic found on the model, the mean of its two locks."""
    try:
        trim = model["figures"]["trim_code"]
    except (KeyError, TypeError):
        raise LaneError("the model printed no trim_code, so the lane has no trim to run at") from None
    if isinstance(trim, float) and trim.is_integer():
        trim = int(trim)
    trim_levels(trim, TRIM_BITS)
    return trim


def check_model_line(model, length):
    """Stop unless the model ran on the line of the lane's deck."""
    try:
        model_length = float(model["figures"]["channel_length"])
    except (KeyError, TypeError, ValueError):
        raise LaneError("the model printed no channel_length, so its line cannot be matched with the lane's") from None
    if abs(model_length - length) > 1e-9:
        raise LaneError(f"the model ran on a line {model_length:g} times the 14 dB line and the lane on one "
                        f"{length:g} times it")


def run_with_model(corner):
    candidates = [dict(AWAY), dict(FIRST_CUT), dict(SPARE)]
    model = call_model(corner, candidates)
    check_model_line(model, corner["channel_length"])
    chosen = check_taps({name: int(model["chosen"][name]) for name in ("pre", "main", "post")})
    trim = model_trim(model)
    record = record_from_model(model)
    settings = comparison_settings(chosen)
    try:
        eyes = [float(model["figures"]["eye_height_mv"]) if taps == chosen
                else float(model["eye_mv"][candidates.index(taps)]) for taps in settings]
        widths = [float(model["figures"]["eye_width_ui"]) if taps == chosen
                  else float(model["eye_width_ui"][candidates.index(taps)]) for taps in settings]
    except (KeyError, IndexError, TypeError) as error:
        raise LaneError(f"the model returned no eye height or width for a compared setting ({error!r})") from None
    print(f"lane: the model chose pre {chosen['pre']} main {chosen['main']} post {chosen['post']}, "
          f"and the logic trimmed to code {trim}", flush=True)

    # Run the chosen codes alone with scaled wires, so that model_error_pct then compares them alone
    if wire_scale(corner) != 1:
        print(f"lane: wscale={corner['wscale']} is a study, so only the chosen codes run, "
              "and model_error_pct compares them alone", flush=True)
        settings, eyes, widths = settings[:1], eyes[:1], widths[:1]
    results, cpu, uis = run_lane(corner, settings, trim, record)
    figures, failures = lane_figures(results, settings, cpu, uis, eyes, widths)
    figures["trim_code"] = trim
    figures["pulse_record_ui"] = record
    return figures, failures


def supply_switch(corner):
    """True for the supply network, False for the board's ideal supply, from the corner's supply_network."""
    text = str(corner.get(SUPPLY_VARIABLE, "1")).strip()
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise LaneError(f"{SUPPLY_VARIABLE}='{text}' must be 1 (behind the package and grid) "
                        "or 0 (the board's ideal supply)")
    return value == 1.0


def die_supply(t, high, low, start, end):
    """Peak-to-peak, lowest and mean of high - low from start to end, in volts."""
    t, high, low = (np.asarray(values, dtype=float) for values in (t, high, low))
    if t.ndim != 1 or t.size < 2 or high.shape != t.shape or low.shape != t.shape:
        raise LaneError(f"the die supply needs time and both rails of one length "
                        f"(got {t.shape}, {high.shape} and {low.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(high)) and np.all(np.isfinite(low))):
        raise LaneError("the die supply's waveforms hold a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise LaneError("the die supply's time points do not rise")
    if not t[0] <= start < end <= t[-1]:
        raise LaneError(f"the window from {start * 1e9:.4f} to {end * 1e9:.4f} ns is not inside the "
                        f"waveforms' {t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns")

    # Take the points inside the window and its interpolated edges
    inside = (t > start) & (t < end)
    if np.count_nonzero(inside) < 2:
        raise LaneError("fewer than two time points fall inside the die supply's window")
    times = np.concatenate([[start], t[inside], [end]])
    supply = np.interp(times, t, high - low)
    mean = np.trapezoid(supply, times) / (end - start)
    return float(supply.max() - supply.min()), float(supply.min()), float(mean)


def run_supply_network(corner):
    """Run the model, then its chosen setting alone behind the package and grid."""
    network = supply_switch(corner)
    model = call_model(corner, [])
    check_model_line(model, corner["channel_length"])
    chosen = check_taps({name: int(model["chosen"][name]) for name in ("pre", "main", "post")})
    trim = model_trim(model)
    supply = "behind the package and grid" if network else "on the board's ideal supply"
    print(f"lane: the model chose pre {chosen['pre']} main {chosen['main']} post {chosen['post']}, "
          f"and the logic trimmed to code {trim}; the chosen setting runs alone {supply}", flush=True)

    # Run the chosen setting alone on the lane's schedule and measure it as the lane does
    record = record_from_model(model)
    length = corner.get("channel_length", 1.0)
    probes = DIE_PROBES if network else BOARD_PROBES
    results, cpu, _ = run_lane(dict(corner, die_supply="network" if network else "ideal"), [chosen], trim, record,
                               probes=probes)
    figures, failures = results[0]
    figures, failures = dict(figures), list(failures)
    print(f"lane: ngspice took {cpu:.0f} CPU s for the chosen setting", flush=True)

    # Read the die's supply, and its ground against the board's, where the compared bits left the pad
    t, waves = measure.read_wrdata(corner["dir"] / "transient" / "lane.dat", SAVED + probes)
    first = figures["window_ns"] * 1e-9 - LINE_DELAY_S * length
    end = first + figures["bits"] * UI
    board = np.zeros_like(t)
    low = waves["v(vss_die)"] if network else board
    ripple, lowest, mean = die_supply(t, waves[probes[0]], low, first, end)
    bounce = die_supply(t, low, board, first, end)[0]
    figures.update({
        "supply_network": int(network),
        "die_supply_ripple_mv": ripple * 1e3,
        "die_supply_lowest_mv": lowest * 1e3,
        "die_supply_mean_mv": mean * 1e3,
        "die_ground_bounce_mv": bounce * 1e3,
    })
    figures.update({f"{name}_code": value for name, value in chosen.items()})
    figures["trim_code"] = trim
    try:
        figures["model_eye_mv"] = float(model["figures"]["eye_height_mv"])
    except (KeyError, TypeError, ValueError):
        raise LaneError("the model printed no eye_height_mv for its chosen setting") from None
    figures["cpu_s"] = cpu
    return figures, failures


def wire_scale(corner):
    try:
        return float(corner.get("wscale", 1))
    except ValueError:
        raise LaneError(f"wscale '{corner['wscale']}' is not a number") from None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bastap lane bench",
                                     epilog=f"Every mode runs on a line {LENGTH_VARIABLE} times the 14 dB line "
                                            "(1 when the variable is unset).")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--lane", action="store_true",
                      help="run the model, then the transistor lane at its codes and two other settings, "
                           "and print each eye's height at its best phase and its width")
    mode.add_argument("--model", action="store_true", help="run the model alone and print its figures")
    mode.add_argument("--supply-network", action="store_true",
                      help="run the model, then its chosen codes alone behind the package and grid, and print "
                           "the lane's figures with the die supply's ripple (supply_network=0 runs the board's "
                           "ideal supply instead)")
    mode.add_argument("--codes", action="append", metavar="PRE,MAIN,POST",
                      help="run the transistor lane at these codes without the model (repeat for more settings)")
    parser.add_argument("--trim", type=int, metavar="CODE",
                        help="with --codes, hold this trim code instead of the one that the logic finds on the model")
    parser.add_argument("--stop", type=float, metavar="NS",
                        help="stop the transient early and skip the measurements (speed and accuracy studies)")
    parser.add_argument("--probe", action="append", default=[], metavar="VECTOR",
                        help="save another vector in lane.dat, for example v(xdut.ck)")
    args = parser.parse_args(argv)
    if args.trim is not None and not args.codes:
        parser.error("--trim goes with --codes; --lane and --model take the trim that the logic finds")
    try:
        corner = corner_from_environment()
        if not args.model:
            print(f"lane: channel {corner['channel_length']:g} times the 14 dB line", flush=True)
        if args.model:
            figures, failures = call_model(corner, [])["figures"], []
        elif args.lane:
            figures, failures = run_with_model(corner)
        elif args.supply_network:
            figures, failures = run_supply_network(corner)
        else:
            settings = [parse_codes(text) for text in args.codes]
            if args.trim is None:
                model = call_model(corner, [])
                check_model_line(model, corner["channel_length"])
                trim = model_trim(model)
                record = record_from_model(model)
            else:
                trim = args.trim
                trim_levels(trim, TRIM_BITS)
                record = DEFAULT_RECORD_UI
                print(f"lane: the model did not run, so the windows take a pulse record of {record} UI", flush=True)
            stop = None if args.stop is None else args.stop * 1e-9
            results, cpu, uis = run_lane(corner, settings, trim, record, stop, args.probe, args.stop is None)
            if args.stop is not None:
                print(f"cpu_s_per_bit = {cpu / uis:.6g}")
                return 0
            figures, failures = lane_figures(results, settings, cpu, uis)
            figures["trim_code"] = trim
            figures["pulse_record_ui"] = record
        if not args.model:
            figures["launch_ps"] = launch_ps(corner["process"])
            figures["channel_length"] = corner["channel_length"]
    except (LaneError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    for failure in failures:
        print(f"lane: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
