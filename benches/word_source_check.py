#!/usr/bin/env python3
# Word source check

import math
import os
import re
import resource
import subprocess
import sys
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from benches.cores import CoreError, run_simulation  # noqa: E402
from benches.level_wires import LevelError, farads, level_wire  # noqa: E402
from flow import WORD_SOURCE_DELAY_PS, FlowError, launch_delay  # noqa: E402
from prbs import prbs7_bits, words  # noqa: E402

HARNESS = ROOT / "benches" / "word_source.sp"
VVP = ROOT / "build" / "word_source" / "prbs7_word.vvp"
SEED = 0x7F

# CPU limit of the check's one deck, which takes about 6 CPU s
NGSPICE_CPU_S = 300

PERIOD = 1.28e-9
FIRST_EDGE = 200e-12
RESET_EDGES = 2
WORDS = 8
PIN = "0.5f"

# Drive comparison: the kit's output cell and the word source's stand-in at the word wire of
# wscale 1 and 2, each with a rank 0 input, launched by edges from a kit inverter
DRIVE_PERIOD = 800e-12
DRIVE_START = 100e-12
DRIVE_EDGES = 4
SENSE_DELAY = 1e-12
PIN_FARADS = 0.5e-15
# Shortest bridge edge, within 0.2 ps of a step's 20 to 80 % time at the word load
SHORTEST_EDGE = 5e-12


def harness_text(folder):
    """The harness with its RTL image linked into the run folder.

    ngspice lowers the case of a path in sim_args, and Icarus then finds no file,
    so the image is reached through a lower-case link beside the deck.
    """
    if not VVP.exists():
        raise SystemExit(f"{VVP.relative_to(ROOT)} is missing: build it with make word_source")
    link = Path(folder) / "prbs7_word.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    return HARNESS.read_text().replace(f"$ROOT/{VVP.relative_to(ROOT)}", "./prbs7_word.vvp")


def deck(header, netlist, folder, launch):
    bits = range(32)
    stop = FIRST_EDGE + (RESET_EDGES + WORDS - 1) * PERIOD + PERIOD / 2 + launch + 100e-12
    nodes = " ".join(f"d{k}" for k in bits)
    lines = [
        "* word source check",
        f'.include "{header}"',
        f'.include "{netlist}"',
        harness_text(folder),
        "Vdd vdd 0 {vdd}",
        "Vddl vddl 0 {vdd}",
        "",
        "* Clock through a kit inverter",
        f"Vclock clock_n 0 PULSE({{vdd}} 0 {FIRST_EDGE:.4g} 10p 10p {PERIOD / 2 - 10e-12:.4g} {PERIOD:.4g})",
        "Xclock 0 vdd clock_n wck INVx2_ASAP7_75t_L",
        "",
        f"Xsource wck {nodes} vddl 0 word_source launch={launch:.4g}",
        "",
        "* Rank 0 inputs and their wires",
        *(f"Cload{k} d{k} 0 {{{word_wire()}+{PIN}}}" for k in bits),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4g}",
        "wrdata waves.txt v(wck) " + " ".join(f"v(d{k})" for k in bits),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def word_wire():
    try:
        return level_wire("bastap.sp", "Cword0")
    except LevelError as error:
        raise SystemExit(str(error)) from None


def drive_loads():
    """The word wire with a rank 0 input at wscale 1 and 2, in farads."""
    wire = word_wire()
    return [farads(wire, scale) + PIN_FARADS for scale in (1, 2)]


def drive_deck(header, netlist, folder, loads):
    stop = DRIVE_START + DRIVE_EDGES * DRIVE_PERIOD / 2 + 100e-12
    high = DRIVE_PERIOD / 2 - 10e-12
    lines = [
        "* word drive against the logic's output cell",
        f'.include "{header}"',
        f'.include "{netlist}"',
        harness_text(folder),
        "Vdd vdd 0 {vdd}",
        "",
        "* Edges from a kit inverter",
        f"Vin in 0 PULSE(0 {{vdd}} {DRIVE_START:.4g} 10p 10p {high:.4g} {DRIVE_PERIOD:.4g})",
        "Xinverter 0 vdd in a INVx2_ASAP7_75t_L",
        "",
        "* Launch the stand-in as A crosses half the supply",
        "Asense [a] [bit] drive_sense",
        f".model drive_sense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={SENSE_DELAY:.3g} "
        f"fall_delay={SENSE_DELAY:.3g}",
        "",
        "* Cell and stand-in at each load",
    ]
    for index, load in enumerate(loads, 1):
        lines += [f"Xcell{index} 0 vdd a cell{index} BUFx2_ASAP7_75t_L", f"Ccell{index} cell{index} 0 {load:.4g}",
                  f"Xdrive{index} bit drive{index} word_drive", f"Cdrive{index} drive{index} 0 {load:.4g}"]
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {stop:.4g} 0 0.5p",
        "wrdata drive.txt v(a) " + " ".join(f"v(cell{k}) v(drive{k})" for k in range(1, len(loads) + 1)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_drive(path, count):
    rows = path.read_text().split("\n") if path.is_file() else []
    if len(rows) < 3 or not rows[0].split():
        raise SystemExit(f"{path} holds no waveform")
    try:
        columns = list(zip(*(map(float, row.split()) for row in rows[1:] if row.strip())))
    except ValueError:
        raise SystemExit(f"{path} holds an unreadable row") from None
    if len(columns) != 2 + 2 * count:
        raise SystemExit(f"{path} has {len(columns)} columns, not {2 + 2 * count}")
    traces = [list(column) for column in columns]
    return traces[0], traces[1], traces[2::2], traces[3::2]


def edge_figures(times, source, output, vdd, lag=0.0):
    """Delays from each half-supply crossing of source to the output's, less lag, and the output's
    20 to 80 % times, by direction of the output."""
    found = {"rise": ([], []), "fall": ([], [])}
    starts = crossings(times, source, vdd / 2)
    for number, start in enumerate(starts):
        rising = sample(times, source, start + 1e-13) > vdd / 2
        stop = starts[number + 1] if number + 1 < len(starts) else times[-1]
        middle = [t for t in crossings(times, output, vdd / 2, rising=rising) if start < t < stop]
        if not middle:
            raise SystemExit(f"the output did not follow the {'rising' if rising else 'falling'} edge at "
                             f"{start * 1e12:.1f} ps")
        first, last = (0.2, 0.8) if rising else (0.8, 0.2)
        before = [t for t in crossings(times, output, first * vdd, rising=rising) if start < t <= middle[0]]
        after = [t for t in crossings(times, output, last * vdd, rising=rising) if middle[0] <= t < stop]
        if not before or not after:
            raise SystemExit(f"the output edge after {start * 1e12:.1f} ps does not reach 20 and 80 %")
        delays, edges = found["rise" if rising else "fall"]
        delays.append(middle[0] - start - lag)
        edges.append(after[0] - before[-1])
    if not found["rise"][0] or not found["fall"][0]:
        raise SystemExit("the source made no rising or no falling edge")
    return {direction: (sum(d) / len(d), sum(e) / len(e)) for direction, (d, e) in found.items()}


def drive_figures(times, source, cells, drives, loads, vdd):
    """Delay at the first load, slope per fF to the second and 20 to 80 % edge, by output and direction."""
    figures = {}
    for name, traces, lag in (("cell", cells, 0.0), ("drive", drives, SENSE_DELAY)):
        low, high = (edge_figures(times, source, trace, vdd, lag) for trace in traces[:2])
        for direction in ("rise", "fall"):
            figures[f"{name}_delay_{direction}_ps"] = low[direction][0] * 1e12
            figures[f"{name}_slope_{direction}_ps_per_ff"] = ((high[direction][0] - low[direction][0])
                                                              / ((loads[1] - loads[0]) * 1e15) * 1e12)
            figures[f"{name}_edge_{direction}_ps"] = low[direction][1] * 1e12
    return figures


def ramp_crossing(level, edge, tau):
    """When a ramp from 0 to 1 over edge seconds, behind a pole of tau seconds, crosses level."""
    def value(t):
        if edge <= 0:
            return 1 - math.exp(-t / tau)
        if t <= edge:
            return (t - tau * (1 - math.exp(-t / tau))) / edge
        return 1 - tau / edge * (math.exp(-(t - edge) / tau) - math.exp(-t / tau))

    low, high = 0.0, edge + 60 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < level else (low, middle)
    return (low + high) / 2


def stand_in(ohms, edge, loads):
    """Delay at the first load, slope in s/fF and 20 to 80 % edge of a bridge edge through ohms."""
    low, high = (ohms * load for load in loads)
    delay = ramp_crossing(0.5, edge, low)
    slope = (ramp_crossing(0.5, edge, high) - delay) / ((loads[1] - loads[0]) * 1e15)
    return delay, slope, ramp_crossing(0.8, edge, low) - ramp_crossing(0.2, edge, low)


def fit_drive(slope, edge, loads):
    """Resistance and bridge edge whose stand-in has this slope (s/fF) and 20 to 80 % edge (s).

    Where the resistance alone gives a slower edge, the bridge takes its shortest edge.
    """
    if slope <= 0 or edge <= 0:
        raise SystemExit(f"no stand-in has a slope of {slope * 1e12:.3g} ps/fF and an edge of {edge * 1e12:.3g} ps")

    def ohms_for(ramp):
        low, high = 1.0, 1e6
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if stand_in(middle, ramp, loads)[1] < slope else (low, middle)
        return math.sqrt(low * high)

    if stand_in(ohms_for(SHORTEST_EDGE), SHORTEST_EDGE, loads)[2] >= edge:
        return ohms_for(SHORTEST_EDGE), SHORTEST_EDGE
    low, high = SHORTEST_EDGE, 20 * edge
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if stand_in(ohms_for(middle), middle, loads)[2] < edge else (low, middle)
    ramp = (low + high) / 2
    return ohms_for(ramp), ramp


def crossings(times, values, level, rising=None):
    found = []
    for i in range(1, len(times)):
        before, after = values[i - 1] - level, values[i] - level
        if before < 0 <= after and rising is not False or before >= 0 > after and rising is not True:
            found.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return found


def sample(times, values, at):
    i = min(max(bisect_left(times, at), 1), len(times) - 1)
    share = (at - times[i - 1]) / (times[i] - times[i - 1])
    return values[i - 1] + share * (values[i] - values[i - 1])


def read_waves(path):
    rows = path.read_text().split("\n")
    if len(rows) < 3 or not rows[0].split():
        raise SystemExit(f"{path} holds no waveform")
    columns = list(zip(*(map(float, row.split()) for row in rows[1:] if row.strip())))
    if len(columns) != 34:
        raise SystemExit(f"{path} has {len(columns)} columns, not 34")
    return list(columns[0]), list(columns[1]), [list(column) for column in columns[2:]]


def compare(times, clock, data, vdd, launch=0.0):
    """Word errors, bit errors, undecided samples and launch delays of one run."""
    rises = crossings(times, clock, vdd / 2, rising=True)
    if len(rises) < RESET_EDGES + WORDS:
        raise SystemExit(f"found {len(rises)} rising WCK edges, expected {RESET_EDGES + WORDS}")

    # Sample each word half a cycle after its launch
    # A late launch is still moving at the cycle's middle (at ss with doubled wires the word
    # crosses half the supply 597 ps after WCK rises).
    sent, undecided = [], 0
    for rise in rises[RESET_EDGES - 1:RESET_EDGES - 1 + WORDS]:
        levels = [sample(times, trace, rise + launch + PERIOD / 2) for trace in data]
        undecided += sum(0.1 * vdd < level < 0.9 * vdd for level in levels)
        sent += [int(level > vdd / 2) for level in levels]

    # Compare the serial stream with the reference
    expected = prbs7_bits(len(sent), SEED)
    bit_errors = sum(a != b for a, b in zip(sent, expected))
    word_errors = sum(a != b for a, b in zip(words(sent), words(expected)))

    # Time each data edge from the rising WCK edge before it
    delays = []
    for trace in data:
        for edge in crossings(times, trace, vdd / 2):
            launched = [rise for rise in rises if rise < edge]
            if launched:
                delays.append(edge - launched[-1])
    if not delays:
        raise SystemExit("no data edge was found")
    return word_errors, bit_errors, undecided, delays


def simulate(folder, name):
    """Run one deck in ngspice on a core slot, and return its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / f"{Path(name).stem}.log"
    try:
        with open(log, "w") as output:
            done = run_simulation(["ngspice", "-b", name], NGSPICE_CPU_S, cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT)
    except CoreError as error:
        print(f"ngspice failed on {name}: {error}", flush=True)
        sys.exit(1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|aborted|timestep too small).*$", text)
    if done.returncode or trouble:
        print(f"ngspice failed on {name} (exit code {done.returncode}): {trouble[:3]}", flush=True)
        sys.exit(1)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this through signoff sim") from None
    try:
        launch = launch_delay(process)
    except FlowError as error:
        raise SystemExit(f"corner {corner}: {error}") from None

    print(f"writing the decks for corner {corner} in {folder}", flush=True)
    (folder / "word_source_check.sp").write_text(deck(header, netlist, folder, launch * 1e-12))
    loads = drive_loads()
    (folder / "word_drive.sp").write_text(drive_deck(header, netlist, folder, loads))

    print("running the word source", flush=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    cpu = simulate(folder, "word_source_check.sp")

    print("comparing the words with the PRBS7 reference", flush=True)
    times, clock, data = read_waves(folder / "waves.txt")
    word_errors, bit_errors, undecided, delays = compare(times, clock, data, vdd, launch * 1e-12)
    print(f"word_errors = {word_errors}")
    print(f"bit_errors = {bit_errors}")
    print(f"bits = {WORDS * 32}")
    print(f"undecided_samples = {undecided}")
    print(f"launch_delay_ps = {sum(delays) / len(delays) * 1e12:.2f}")
    print(f"launch_delay_min_ps = {min(delays) * 1e12:.2f}")
    print(f"launch_delay_max_ps = {max(delays) * 1e12:.2f}")

    print(f"running the output cell and its stand-in at {loads[0] * 1e15:.3g} and {loads[1] * 1e15:.3g} fF",
          flush=True)
    (folder / "drive.txt").unlink(missing_ok=True)
    cpu += simulate(folder, "word_drive.sp")
    times, source, cells, drives = read_drive(folder / "drive.txt", len(loads))
    figures = drive_figures(times, source, cells, drives, loads, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")

    # Fit the stand-in to the cell's slower edge, and give the lag that the stand-in's own
    # delay asks of the launch
    slope = max(figures["cell_slope_rise_ps_per_ff"], figures["cell_slope_fall_ps_per_ff"]) * 1e-12
    edge = max(figures["cell_edge_rise_ps"], figures["cell_edge_fall_ps"]) * 1e-12
    ohms, ramp = fit_drive(slope, edge, loads)
    drive_delay = (figures["drive_delay_rise_ps"] + figures["drive_delay_fall_ps"]) / 2
    print(f"fitted_ohms = {ohms:.0f}")
    print(f"fitted_edge_ps = {ramp * 1e12:.2f}")
    print(f"drive_lag_ps = {drive_delay - WORD_SOURCE_DELAY_PS:.2f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
