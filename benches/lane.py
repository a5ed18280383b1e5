#!/usr/bin/env python3
"""bastap lane bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.word_source_check import harness_text  # noqa: E402
from benches import plot_eye  # noqa: E402

UI = 40e-12
CK_PERIOD = 2 * UI
WORD_BITS = 32
WORD_PERIOD = WORD_BITS * UI

# First-cut tap codes, in 0.25 mA units. About 14 dB of loss at 12.5 GHz leaves a
# first post-cursor near 0.4 of the cursor, so post is 0.4 of main. A small pre tap
# trims the precursor, and the 30 units (7.5 mA) stay under the 32-unit limit.
TAPS = {"pre": 2, "main": 20, "post": 8}
TAP_BITS = {"pre": 3, "main": 5, "post": 4}

# Logic launch delay (clock tree plus clock-to-output) until the flow reports it
LAUNCH_PS = {"ff": 80, "tt": 150, "ss": 300}

# Far-end receiver of the bench
RX_OHMS = 50
RX_FARADS = 150e-15

# Transient length, and the window of compared bits at its end
STOP_S = 14.0e-9
COMPARED_BITS = 160
TAIL_S = 0.3e-9
PHASES = 40
RAMP_S = 100e-12
STARTUP_WORDS = 2

LEVELS = ["clkgen", "serializer", "ffe_delay", "ffe_driver", "bastap", "channel"]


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
    if process not in LAUNCH_PS:
        raise LaneError(f"no launch delay is known for process '{process}'")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise LaneError(f"{name} names {os.environ[name]}, which does not exist")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "process": process,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def code_bits(name, value):
    width = TAP_BITS[name]
    if not 0 <= value < 2 ** width:
        raise LaneError(f"{name} code {value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def lane_deck(corner, taps):
    if sum(taps.values()) > 32:
        raise LaneError(f"tap codes {taps} exceed 32 units (8 mA)")
    vdd = corner["vdd"]
    launch = LAUNCH_PS[corner["process"]]
    data = " ".join(f"D{bit}" for bit in range(WORD_BITS))
    rise = CK_PERIOD / 8 / 0.6  # 10 ps from 20 to 80 %

    lines = [f"* bastap lane at {corner['corner']}", ""]
    lines += [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'spice' / level}.sp" for level in LEVELS]
    lines += [".include word_source.sp", ""]

    # supplies: slice, logic buffers, far-end receiver
    # The dividers' loops defeat the operating point, so the supplies ramp up
    # under a running clock and the transient starts from zero (uic).
    ramp = f"PWL(0 0 {RAMP_S:.4g} {{vdd}})"
    lines += [f"Vdd vdd 0 {ramp}", f"Vlogic vddl 0 {ramp}", f"Vrx vrx 0 {ramp}", ""]

    # differential bench clock through 50 ohm per side
    pulse = f"{rise:.4g} {rise:.4g} {CK_PERIOD / 2 - rise:.4g} {CK_PERIOD:.4g}"
    lines += [f"Vckp ckp_src 0 PULSE(0 {{vdd}} 0 {pulse})",
              f"Vckn ckn_src 0 PULSE({{vdd}} 0 0 {pulse})",
              "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50", ""]

    # static codes from the logic's registers
    codes = {"TRIM": [1, 0, 0, 0, 0, 0]}
    codes.update({f"{name.upper()}CODE": code_bits(name, value) for name, value in taps.items()})
    pins = []
    for field, bits in codes.items():
        for index, bit in enumerate(bits):
            pin = f"{field}{len(bits) - 1 - index}"
            pins.append(pin)
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {vdd if bit else 0}")
    lines += ["Iref vdd iref 50u", ""]

    # word from the RTL generator
    lines += [f"Xword wck {data} vddl 0 word_source launch={launch}p", ""]

    # slice, channel and far end
    order = ["TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
             "PRECODE2", "PRECODE1", "PRECODE0",
             "MAINCODE4", "MAINCODE3", "MAINCODE2", "MAINCODE1", "MAINCODE0",
             "POSTCODE3", "POSTCODE2", "POSTCODE1", "POSTCODE0"]
    lines += [f"Xdut ckp ckn {data} " + " ".join(pin.lower() for pin in order)
              + " iref wck txp txn vdd 0 bastap"]
    lines += ["Xchannel txp txn rxp rxn channel",
              f"Rrxp rxp vrx {RX_OHMS}", f"Rrxn rxn vrx {RX_OHMS}",
              f"Crxp rxp 0 {RX_FARADS}", f"Crxn rxn 0 {RX_FARADS}", ""]

    saved = ["v(rxp)", "v(rxn)", "v(wck)", "i(vdd)", "i(vrx)"] + [f"v(d{bit})" for bit in range(WORD_BITS)]
    lines += [".save " + " ".join(saved),
              ".options klu",
              f".tran 1p {STOP_S:.4g} 0 1p uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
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


def run_ngspice(folder, deck_name):
    log = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")

    # ngspice can exit 0 after an aborted transient, so read the log too
    fatal = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*doAnalyses: )", re.M)
    problem = fatal.search(text)
    if result.returncode != 0 or problem:
        tail = "\n".join(text.splitlines()[-15:])
        raise LaneError(f"ngspice failed on {deck_name} (exit {result.returncode}); see {log}\n{tail}")
    return cpu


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


def measure_lane(t, waves, vdd):
    edges, sent = sent_bits(t, waves, vdd)

    # Leave out the start-up words, which carry the reset and the seed
    sent = sent[STARTUP_WORDS * WORD_BITS:]

    # Sample the far end over the last UIs, on the bench clock's grid
    differential = waves["v(rxp)"] - waves["v(rxn)"]
    first = np.floor((t[-1] - TAIL_S) / UI) * UI - COMPARED_BITS * UI
    samples = measure.sample_phases(t, differential, UI, first, COMPARED_BITS + 1, PHASES)

    # Align with the sent bits at the phase with the fewest errors, the first on a tie
    alignments = [measure.align_bits(sent, (samples[:COMPARED_BITS, phase] > 0).astype(int), COMPARED_BITS)
                  for phase in range(PHASES)]
    alignment = min(alignments, key=lambda candidate: candidate.errors)
    if alignment.inverted:
        raise LaneError("the far end carries the sent bits inverted")
    # Decide at the phase of the largest inner eye height
    expected = sent[alignment.lag:alignment.lag + COMPARED_BITS]
    eye = measure.eye_metrics(samples[:COMPARED_BITS], expected)
    decided = (samples[:COMPARED_BITS, eye.phase] > 0).astype(int)
    errors = int(np.count_nonzero(decided != expected))

    # Energy over whole word periods inside the compared span
    # The far-end termination carries part of the driver's current, so its supply is
    # counted with the slice's. The logic's buffers and the bench clock source are not.
    window = edges[(edges > first - 2 * WORD_PERIOD) & (edges < t[-1])]
    if window.size < 3:
        raise LaneError("too few word periods for the energy")
    start, stop = window[0], window[-1]
    words = int(round((stop - start) / WORD_PERIOD))
    drawn = -waves["i(vdd)"] - waves["i(vrx)"]
    energy = measure.energy_per_bit(t, drawn, vdd, start, stop, words * WORD_BITS)

    # Rank 0 margins of D against WCK rising
    data_edges = np.sort(np.concatenate([
        measure.crossing_times(t, waves[f"v(d{bit})"], vdd / 2, "both") for bit in range(WORD_BITS)]))
    margins = measure.setup_hold(edges[edges > edges[1]], data_edges)

    return {
        "errors": errors,
        "bits": COMPARED_BITS,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width_ui,
        "energy_pj": energy * 1e12,
        "rank0_setup_ps": margins.setup * 1e12,
        "rank0_hold_ps": margins.hold * 1e12,
        "sample_phase_ui": eye.phase / PHASES,
        "first_sent_bit": alignment.lag + STARTUP_WORDS * WORD_BITS,
    }, first, sent


def write_eye(folder, t, waves, first, sent, corner):
    # Leave the far-end waveform, the sent bits and the eye diagram in the run folder
    differential = waves["v(rxp)"] - waves["v(rxn)"]
    rows = "\n".join(f"{time:.6e} {value:.6e}" for time, value in zip(t, differential))
    (folder / "far_end.dat").write_text("time v(rxp,rxn)\n" + rows + "\n")
    (folder / "sent.txt").write_text("".join(str(bit) for bit in sent) + "\n")
    plot_eye.main([str(folder / "far_end.dat"), "v(rxp,rxn)", "--ui", str(UI), "--start", str(first),
                   "--count", str(COMPARED_BITS), "--phases", str(PHASES), "--bits", str(folder / "sent.txt"),
                   "--run", f"lane at {corner}, transistors", "--output", str(folder / "eye.png")])


def run_lane(taps):
    corner = corner_from_environment()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    (folder / "word_source.sp").write_text(harness_text(folder))
    (folder / "lane.sp").write_text(lane_deck(corner, taps))
    print(f"lane: {corner['corner']} taps pre {taps['pre']} main {taps['main']} post {taps['post']}", flush=True)

    started = time.time()
    cpu = run_ngspice(folder, "lane.sp")
    print(f"lane: ngspice took {cpu:.0f} CPU s ({time.time() - started:.0f} s)", flush=True)

    t, waves = measure.read_wrdata(folder / "lane.dat",
                                   ["v(rxp)", "v(rxn)", "v(wck)", "i(vdd)", "i(vrx)"]
                                   + [f"v(d{bit})" for bit in range(WORD_BITS)])
    figures, first, sent = measure_lane(t, waves, corner["vdd"])
    write_eye(folder, t, waves, first, sent, corner["corner"])
    figures["cpu_s_per_bit"] = cpu / (STOP_S / UI)
    for name, value in taps.items():
        figures[f"{name}_code"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="bastap lane bench")
    parser.add_argument("--lane", action="store_true", help="run the whole transistor lane")
    args = parser.parse_args(argv)
    if not args.lane:
        print("lane.py: the real-number model is not built yet; only --lane runs", file=sys.stderr)
        return 2
    try:
        figures = run_lane(TAPS)
    except (LaneError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
