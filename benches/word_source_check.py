#!/usr/bin/env python3
# Word source check

import os
import re
import resource
import subprocess
import sys
from bisect import bisect_left
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cores import CoreError, run_simulation  # noqa: E402
from flow import FlowError, launch_delay  # noqa: E402
from prbs import prbs7_bits, words  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "word_source.sp"
VVP = ROOT / "build" / "word_source" / "prbs7_word.vvp"
SEED = 0x7F

# CPU limit of the check's one deck, which takes about 6 CPU s
NGSPICE_CPU_S = 300

PERIOD = 1.28e-9
FIRST_EDGE = 200e-12
RESET_EDGES = 2
WORDS = 8
WIRE = "6f*wscale"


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
    stop = FIRST_EDGE + (RESET_EDGES + WORDS - 1) * PERIOD + PERIOD / 2 + 100e-12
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
        *(f"Cload{k} d{k} 0 {{{WIRE}+0.5f}}" for k in bits),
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


def compare(times, clock, data, vdd):
    """Word errors, bit errors, undecided samples and launch delays of one run."""
    rises = crossings(times, clock, vdd / 2, rising=True)
    if len(rises) < RESET_EDGES + WORDS:
        raise SystemExit(f"found {len(rises)} rising WCK edges, expected {RESET_EDGES + WORDS}")

    # Sample each word in the middle of its cycle
    sent, undecided = [], 0
    for rise in rises[RESET_EDGES - 1:RESET_EDGES - 1 + WORDS]:
        levels = [sample(times, trace, rise + PERIOD / 2) for trace in data]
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

    print(f"writing the deck for corner {corner} in {folder}", flush=True)
    path = folder / "word_source_check.sp"
    path.write_text(deck(header, netlist, folder, launch * 1e-12))

    print("running ngspice", flush=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(folder / "word_source_check.log", "w") as log:
            done = run_simulation(["ngspice", "-b", path.name], NGSPICE_CPU_S, cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
    except CoreError as error:
        print(f"ngspice failed: {error}", flush=True)
        sys.exit(1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = (folder / "word_source_check.log").read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|aborted|timestep too small).*$", text)
    if done.returncode or trouble:
        print(f"ngspice failed (exit code {done.returncode}): {trouble[:3]}", flush=True)
        sys.exit(1)

    print("comparing the words with the PRBS7 reference", flush=True)
    times, clock, data = read_waves(folder / "waves.txt")
    word_errors, bit_errors, undecided, delays = compare(times, clock, data, vdd)
    print(f"word_errors = {word_errors}")
    print(f"bit_errors = {bit_errors}")
    print(f"bits = {WORDS * 32}")
    print(f"undecided_samples = {undecided}")
    print(f"launch_delay_ps = {sum(delays) / len(delays) * 1e12:.2f}")
    print(f"launch_delay_min_ps = {min(delays) * 1e12:.2f}")
    print(f"launch_delay_max_ps = {max(delays) * 1e12:.2f}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
