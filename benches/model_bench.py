#!/usr/bin/env python3
"""bastap real-number model bench"""

import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc, erfcinv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.cores import CoreError, run_simulation  # noqa: E402
from benches.lane import clock_source  # noqa: E402
from benches.level_wires import level_wire  # noqa: E402
MODEL_BINARY = ROOT / "build" / "model" / "bastap_model"

UI = 40e-12
PHASES = 40
STEP = UI / PHASES
TAPS = ("pre", "main", "post")
TAP_BITS = {"pre": 3, "main": 5, "post": 4}
MAX_UNITS = 32

# Codes held in the block runs, the logic's reset codes
REFERENCE = {"pre": 2, "main": 20, "post": 8}

# Tap runs behind the real selector
# Each tap is pulsed in its own run, once from the slot that sel2 passes while CKD is high (its A
# input) and once from the slot of its B input, so that no earlier pulse comes back from the far
# end into the record. The latches are loaded after SETTLE_CYCLES periods of the bench clock,
# and one serves because the run starts from its operating point (four moved the pad record by
# less than 5 ppm of its peak).
# The line carries a run of RUN_UI ones, not a lone bit. A lone bit does not settle on the tap
# line (0.8 of its swing at ss with doubled wires), and the predriver passes it on at full swing
# but about 4 ps narrow, so a sum of lone pulses leaves every longer run short. The line settles
# within the run, so the run is a whole step less the same step RUN_UI UI later.
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = CLOCK_PERIOD / 8 / 0.6  # 10 ps from 20 to 80 %
CLOCK_SOURCE_OHMS = 100
LATCH_SOURCE_OHMS = 100
LATCH_LAUNCH = 50e-12
SLOTS = ("a", "b")
PULSE_ORDER = tuple((tap, slot) for tap in TAPS for slot in SLOTS)
SETTLE_CYCLES = 1
RUN_UI = 8
PAD_RECORD = 1000e-12
BASELINE = 60e-12
PAD_SETTLED = 0.01

# Lone bits follow in the same transient
# The latch of the run's first slot takes a lone bit LONE_PERIODS CK periods after the run, when
# the pad record has ended, and the lone bit is read at the predriver output alone, which has
# settled 100 ps after it. The pad does not settle by then (0.7 % of the main run's peak at
# 1 ns, falling with about 1 ns), so a second pad record cannot share the transient.
LONE_PERIODS = 14
PULSE_STOP = (SETTLE_CYCLES + 3 + LONE_PERIODS) * CLOCK_PERIOD + 100e-12

# Pad admittance without the line, read at the Nyquist frequency
ADMITTANCE_HZ = 6.25e9

# Far-end pulse record
# The record ends where the pulse has stayed below TAIL_FRACTION of its peak, and the far-end
# run goes GUARD_UI past the longest record to show that it stays there. A record of 240 UI
# still leaves 127 eye bits in the model's 416 bits while the main cursor lies within 45 UI
# of its edge, and the model counts them again itself.
TAIL_FRACTION = 1e-3
MAX_RECORD_UI = 240
GUARD_UI = 20
FAR_END_STOP = (MAX_RECORD_UI + GUARD_UI + 2) * UI

# Line length as a multiple of the project's 14 dB line, taken from the environment
CHANNEL_LENGTH_VARIABLE = "BASTAP_CHANNEL_LENGTH"

# Far side of the line in the pulse runs
# Nothing that passes the near ladder half of spice/channel.sp comes back to the pad within
# ECHO_DELAY times the line length, so a pulse run that ends before then ends that half in
# the lossless line's LINE_OHMS instead of the far half and the far end, which took about a
# fifth of its time. The far half's DC resistance (FAR_HALF_OHMS times the length) and RX_OHMS keep
# the operating point, the part of them beyond LINE_OHMS bypassed by FAR_BYPASS so that it
# carries no signal.
ECHO_DELAY = 2 * (1.05e-9 + 75e-12)
LINE_OHMS = 50
FAR_HALF_OHMS = 1.092
FAR_BYPASS = 1e-3

# Receiver noise and random jitter that the bathtub assumes. The jitter is the reference
# clock's at CKP, passed to the pad with the clock path's jitter gain, which the clock path
# bench holds near 1 (a displaced CKP edge moves the next CKD edges by under 0.2 ps).
RX_NOISE_V = 0.5e-3
REFCLK_RJ_S = 0.3e-12
CLOCK_JITTER_GAIN = 1.0
RJ_S = REFCLK_RJ_S * CLOCK_JITTER_GAIN
TARGET_BER = 1e-12

# Bench receiver
RX_OHMS = 50
RX_FARADS = 150e-15

# Wires, read from the levels so that the block decks load what the lane loads
LEAD = level_wire("bastap.sp", "Clead_p")
TAP_LINE = level_wire("bastap.sp", "Ctap_pre")
CK_SPINE = level_wire("bastap.sp", "Cspine_ck")
STREAM = level_wire("bastap.sp", "Cstream_e")
REPLICA_LINE = level_wire("bastap.sp", "Creplica_dy")
DCC_UP_LINE = level_wire("bastap.sp", "Cdcc_up")
WCK_ROUTE = level_wire("bastap.sp", "Croute_wck") + " + " + level_wire("serializer.sp", "Cwck_run")
C8_RUN = level_wire("serializer.sp", "Cc8_run")
C4_RUN = level_wire("serializer.sp", "Cc4_run")
C2_RUN = level_wire("serializer.sp", "Cc2_run")
STAGE_CK = level_wire("ffe_delay.sp", "CCK")
STAGE_CKD = level_wire("ffe_delay.sp", "CCKD")
LATCH_WIRE = level_wire("ffe_delay.sp", "CL1E")

# Noise band at the far end
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 1e11

PARAMETER_MAGIC = "bastap_model_parameters 1"


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class EyeFigures:
    height: float
    width_ui: float
    phase: int
    left: float
    right: float
    heights: tuple


# Measurement


def _bits(bits, what="bits"):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what} must be a non-empty sequence of bits, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(np.int8)


def _samples(samples, bits):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] != bits.size or samples.shape[1] < 2:
        raise ValueError(f"samples of shape {samples.shape} do not match {bits.size} bits")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise ValueError("the bits need both ones and zeros to open an eye")
    return samples


def inner_heights(samples, bits):
    """Lowest 1 minus highest 0 at every phase (rows are bits, columns phases)."""
    bits = _bits(bits)
    samples = _samples(samples, bits)
    return samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0)


def _open_span(values, best):
    # Interpolate where a profile crosses zero either side of its best phase
    right = float(best)
    for p in range(best + 1, values.size):
        if values[p] <= 0:
            right = p - 1 + values[p - 1] / (values[p - 1] - values[p])
            break
        right = float(p)
    else:
        right = values.size - 1.0
    left = float(best)
    for p in range(best - 1, -1, -1):
        if values[p] <= 0:
            left = p + 1 - values[p + 1] / (values[p + 1] - values[p])
            break
        left = float(p)
    else:
        left = 0.0
    return left, right


def eye_from_samples(samples, bits):
    """Inner eye height at the best phase and its width between interpolated edges.

    Columns are sampling phases evenly spread over one UI and centred on the
    cursor. A 1 is expected above a 0. An eye still open at the first or last
    column is cut there.
    """
    heights = inner_heights(samples, bits)
    phases = heights.size
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return EyeFigures(float(heights[best]), 0.0, best, float(best), float(best), tuple(heights))
    left, right = _open_span(heights, best)
    return EyeFigures(float(heights[best]), (right - left) / phases, best, left, right, tuple(heights))


def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def ber_profile(waveform, bits, phases, noise, jitter, step):
    """Estimated bit error rate at each phase.

    waveform holds the far end sampled at every phase of every bit, bit after bit
    (bits.size * phases points evenly spaced by step). Each sample is taken as
    Gaussian, with the noise and the random jitter times the local slope added in
    power, and the rate is the mean over the bits.
    """
    bits = _bits(bits)
    waveform = np.asarray(waveform, dtype=float)
    if waveform.ndim != 1 or waveform.size != bits.size * phases:
        raise ValueError(f"a waveform of {waveform.size} points does not hold {bits.size} bits "
                         f"of {phases} phases")
    if not np.all(np.isfinite(waveform)):
        raise ValueError("the waveform holds a value that is not finite")
    if noise < 0 or jitter < 0 or step <= 0 or noise + jitter <= 0:
        raise ValueError(f"noise {noise}, jitter {jitter} and step {step} must be positive")

    # Take the slope from the neighbours, one-sided at the ends of the record
    slope = np.gradient(waveform, step)
    sigma = np.sqrt(noise ** 2 + (slope * jitter) ** 2)
    sign = np.where(np.repeat(bits, phases) == 1, 1.0, -1.0)
    margin = (sign * waveform / sigma).reshape(bits.size, phases)
    return q_function(margin).mean(axis=0)


def bathtub_width(ber, target):
    """Width in UI of the phases around the lowest rate whose rate is below target.

    The edges are interpolated on the logarithm of the rate.
    """
    ber = np.asarray(ber, dtype=float)
    if ber.ndim != 1 or ber.size < 2 or not np.all(np.isfinite(ber)) or np.any(ber < 0):
        raise ValueError("the rate profile must hold at least two finite rates")
    if not 0 < target < 0.5:
        raise ValueError(f"target rate {target} is out of range")
    floor = 1e-300
    margin = np.log10(target) - np.log10(np.maximum(ber, floor))
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return 0.0
    left, right = _open_span(margin, best)
    return (right - left) / ber.size


# Parameter and output files


def write_parameters(path, parameters):
    """Write the model's parameter file, one keyword and its numbers a line."""
    lines = [PARAMETER_MAGIC]
    lines.append(f"corner {parameters['corner']}")
    lines.append(f"ui_ps {UI * 1e12:.6g}")
    lines.append(f"phases {PHASES}")
    lines.append(f"run_ui {parameters['run_ui']}")
    for tap in TAPS:
        pulse = parameters["pulse"][tap]
        lines.append(f"pulse {tap} {len(pulse)} " + " ".join(f"{value:.6e}" for value in pulse))
    for tap in TAPS:
        lines.append(f"lone_shift {tap} {parameters['lone_shift'][tap] * 1e12:.6g}")
    for tap in TAPS:
        table = parameters["current"][tap]
        lines.append(f"current {tap} {len(table)} " + " ".join(f"{value:.6e}" for value in table))
    duty = parameters["duty"]
    lines.append(f"duty {duty['step_ps']:.6g} {duty['nominal_mismatch_ps']:.6g} {duty['skew_ps']:.6g} "
                 f"{duty['offset_ps']:.6g}")
    settings = parameters["settings"]
    lines.append(f"settings {len(settings)}")
    for setting in settings:
        lines.append(f"setting {setting['pre']} {setting['main']} {setting['post']}")
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


FIGURE_LINE = re.compile(r"^model: (\w+) = (\S+)$")
SETTING_LINE = re.compile(r"^model: setting (\d+) pre (\d+) main (\d+) post (\d+) eye_mv = (\S+) eye_width_ui = (\S+)$")


def read_model_output(text, settings):
    """Figures, and the eye height and width of every requested setting, from the model's log."""
    figures, eyes = {}, {}
    finished = False
    for line in text.splitlines():
        if not line.startswith("model: "):
            continue
        match = SETTING_LINE.match(line)
        if match:
            index = int(match.group(1))
            eyes[index] = (tuple(int(match.group(k)) for k in (2, 3, 4)), _number(match.group(5), line),
                           _number(match.group(6), line))
            continue
        if line == "model: done":
            finished = True
            continue
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = _number(match.group(2), line)
            continue
        if line.startswith("model: note "):
            continue
        raise ModelError(f"unparsed model line: {line}")
    if not finished:
        raise ModelError("the model did not finish (no 'model: done' line)")
    needed = ["eye_height_mv", "eye_width_ui", "pre_code", "main_code", "post_code", "ui_mismatch_ps",
              "trim_code", "lock_code_clear", "lock_code_set", "bits"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ModelError("the model printed no " + ", ".join(missing))
    eye_mv, eye_width = [], []
    for index, setting in enumerate(settings):
        if index not in eyes:
            raise ModelError(f"the model printed no eye for setting {index}")
        codes, height, width = eyes[index]
        if codes != (setting["pre"], setting["main"], setting["post"]):
            raise ModelError(f"setting {index} came back as {codes}, not {setting}")
        eye_mv.append(height)
        eye_width.append(width)
    return figures, eye_mv, eye_width


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"not a number in model line: {line}") from None
    if not math.isfinite(value):
        raise ModelError(f"not a finite number in model line: {line}")
    return value


def read_samples(path, phases):
    """Bits and far-end samples that the model wrote, one bit a line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no samples at {path}")
    bits, rows = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != phases + 1:
            raise ModelError(f"{path} line {number} has {len(fields)} fields, not {phases + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {number} is not numeric") from None
        if values[0] not in (0.0, 1.0) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path} line {number} is garbled")
        bits.append(int(values[0]))
        rows.append(values[1:])
    if len(bits) < 127:
        raise ModelError(f"{path} holds {len(bits)} bits, at least 127 are needed")
    return np.array(bits, dtype=np.int8), np.array(rows)


# Block simulations


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise ModelError(f"the ASAP7 BSIM-CMG model is not at {osdi}; set PDK_ROOT")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {osdi}\n")


# CPU limits of one block deck and of the model binary. A block simulation's decks take 150 to
# 220 CPU s together, and the binary about 2 CPU s.
NGSPICE_CPU_S = 1800
MODEL_CPU_S = 600


def run_ngspice(folder, deck_name):
    log = folder / (Path(deck_name).stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            result = run_simulation(["ngspice", "-b", deck_name], NGSPICE_CPU_S, urgent=True, cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT)
    except CoreError as error:
        raise ModelError(f"{error}; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")

    # ngspice can exit 0 after an aborted run, so read the log too
    # A singular-matrix warning that gmin stepping recovers from is no failure, and every
    # output file is checked for all of its points when it is read.
    fatal = re.compile(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*doAnalyses: )", re.M)
    problem = fatal.search(text)
    if result.returncode != 0 or problem:
        tail = "\n".join(text.splitlines()[-15:])
        raise ModelError(f"ngspice failed on {deck_name} (exit {result.returncode}); see {log}\n{tail}")
    return cpu, text


def code_voltages(codes):
    lines = []
    for tap in TAPS:
        name = tap.upper()
        for bit in range(TAP_BITS[tap]):
            weight = 2 ** bit
            lines.append(f"V{name.lower()}code{bit} {name.lower()}code{bit} 0 "
                         f"{{vdd*(floor({tap}code/{weight})-2*floor({tap}code/{2 * weight}))}}")
    params = " ".join(f"{tap}code={codes[tap]}" for tap in TAPS)
    return [f".param {params}"] + lines


def channel_length(length=None):
    """Line length as a multiple of the 14 dB line, from the argument or else the environment."""
    if length is None:
        text = os.environ.get(CHANNEL_LENGTH_VARIABLE, "").strip()
        if not text:
            return 1.0
        try:
            length = float(text)
        except ValueError:
            raise ModelError(f"{CHANNEL_LENGTH_VARIABLE}='{text}' is not a number") from None
    if not math.isfinite(length) or not 0 < length <= 4:
        raise ModelError(f"a channel of {length} times the 14 dB line is out of range (above 0, at most 4)")
    return float(length)


def driver_fixture(corner, codes, drives, length=None):
    """Driver behind static tap sources, with its codes, pad leads, channel and far end.

    length None takes the line from the environment, and length 0 leaves the line and far end out.
    """
    return driver_lines(corner, codes, static_tap_sources(drives), length)


def driver_lines(corner, codes, sources, length=None, far=True):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {ROOT / 'spice' / 'ffe_driver.sp'}", f".include {ROOT / 'spice' / 'channel.sp'}", ""]

    # Supplies: driver, tap sources, far end
    lines += ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Vrx vrx 0 {vdd}", "Iref vdd iref 50u", ""]
    lines += sources

    # Add the 10 um tap lines
    for tap in TAPS:
        lines += [f"C{tap}_line {tap} 0 {{{TAP_LINE}}}", f"C{tap}b_line {tap}b 0 {{{TAP_LINE}}}"]
    lines.append("")

    lines += code_voltages(codes) + [""]
    pins = " ".join(f"{tap}code{bit}" for tap in TAPS for bit in reversed(range(TAP_BITS[tap])))
    lines += [f"Xdut pre preb main mainb post postb {pins} iref txp txn vdd 0 ffe_driver",
              f"Clead_p txp 0 {{{LEAD}}}", f"Clead_n txn 0 {{{LEAD}}}"]
    if length == 0:
        return lines + [""]

    return lines + line_load(length, far)


def line_load(length=None, far=True):
    """Both lines behind the pads, each with its current sense, and the far end.

    Without far, each line is its near ladder half alone, ended in the lossless line's
    impedance with the far side's DC path behind it (see ECHO_DELAY).
    """
    # Sense the current into each line, which the far-end run takes up
    length = channel_length(length)
    lines = ["Vsense_p txp chp 0", "Vsense_n txn chn 0"]
    if far:
        return lines + [f"Xchannel chp chn rxp rxn channel length={length:.6g}",
                        f"Rrxp rxp vrx {RX_OHMS}", f"Rrxn rxn vrx {RX_OHMS}",
                        f"Crxp rxp 0 {RX_FARADS}", f"Crxn rxn 0 {RX_FARADS}", ""]

    # End the near ladder half in the lossless line, with the far side's DC path behind it
    for side in ("p", "n"):
        lines += [f"Xnear_{side} ch{side} mid{side} channel_ladder length={length:.6g}",
                  f"Rline_{side} mid{side} far{side} {LINE_OHMS}",
                  f"Rfar_{side} far{side} vrx {FAR_HALF_OHMS * length + RX_OHMS - LINE_OHMS:.6g}",
                  f"Cfar_{side} far{side} 0 {FAR_BYPASS:g}"]
    return lines + [""]


def echo_free(length, stop):
    """Whether a run of the given length of time ends before the line can return anything to the pad."""
    return ECHO_DELAY * channel_length(length) >= stop


def static_tap_sources(drives):
    """One sel2 a tap with its B input selected and its inputs held by bench sources."""
    # A high drive holds the tap low, as a latch's QB does, so it feeds the complement inputs
    # With the A input selected, the main tail current sweep at tt failed its first attempt at
    # code 1, so the B input is selected, with which every sweep at tt, ss and ff passes.
    lines = ["Vckd_static ckd_static 0 0", "Vckbd_static ckbd_static 0 {vdd}"]
    for tap in TAPS:
        drive, driveb = drives[tap]
        lines += [f"V{tap}_a {tap}_a 0 {drive}", f"V{tap}_ab {tap}_ab 0 {driveb}",
                  f"X{tap}_select {tap}_ab {tap}_ab {tap}_a {tap}_a ckd_static ckbd_static {tap} {tap}b "
                  "vbench 0 sel2"]
    return lines + [""]


def low_drive():
    # The tap follows the second level, so a high first level holds it low
    return ("{vdd}", "0")


def launch_time(slot):
    """Time at which the pulsed latch input rises, LATCH_LAUNCH after the CK edge of its slot."""
    at = CLOCK_EDGE / 2 + SETTLE_CYCLES * CLOCK_PERIOD + LATCH_LAUNCH
    return at + (CLOCK_PERIOD / 2 if slot == "b" else 0.0)


def lone_start(slot):
    """Time from which a pulse run holds the lone bit of its first slot, where its latch input starts to rise."""
    return launch_time(slot) + LONE_PERIODS * CLOCK_PERIOD - CLOCK_EDGE / 2


def latch_drive(pulses):
    """PWL that holds a latch input high for a number of CK periods from each of the times given."""
    points = [(0.0, 0)]
    for at, periods in pulses:
        hold = periods * CLOCK_PERIOD
        if at - CLOCK_EDGE / 2 <= points[-1][0]:
            raise ModelError(f"a latch pulse at {at * 1e12:.1f} ps overlaps the one before it")
        points += [(at - CLOCK_EDGE / 2, 0), (at + CLOCK_EDGE / 2, 1),
                   (at + hold - CLOCK_EDGE / 2, 1), (at + hold + CLOCK_EDGE / 2, 0)]
    return "PWL(" + " ".join(f"{t * 1e12:.4f}p {{vdd*{level}}}" for t, level in points) + ")"


def clocked_tap_sources(corner, pulsed, run_ui=RUN_UI, lone=True):
    """Each tap from its own sel2, fed by two latch_hr cells, on a real ck_delay as in ffe_delay.

    pulsed names the tap and the slot that its run of run_ui ones starts in. The latch of that
    slot takes a 1 for run_ui/2 CK periods, rounded up, and the other one for run_ui/2 rounded
    down, half a period after the first. With lone set, the first latch takes a 1 for one more
    period LONE_PERIODS after its run.
    """
    tap_pulsed, first = pulsed
    other = "b" if first == "a" else "a"
    starts = {first: launch_time(first), other: launch_time(other) + (CLOCK_PERIOD if other == "a" else 0.0)}
    periods = {first: (run_ui + 1) // 2, other: run_ui // 2}
    pulses = {slot: [(starts[slot], periods[slot])] if periods[slot] else [] for slot in SLOTS}
    if lone:
        pulses[first].append((starts[first] + LONE_PERIODS * CLOCK_PERIOD, 1))

    # Bench CK and CKB through 100 ohm, with the top-level spine and the stage's own wire
    lines = [clock_source("Bck", "ck_src", False), clock_source("Bckb", "ckb_src", True),
             f"Rck ck_src ck {CLOCK_SOURCE_OHMS}", f"Rckb ckb_src ckb {CLOCK_SOURCE_OHMS}",
             f"Cspine_ck ck 0 {{{CK_SPINE}}}", f"Cspine_ckb ckb 0 {{{CK_SPINE}}}",
             f"Cstage_ck ck 0 {{{STAGE_CK}}}", f"Cstage_ckb ckb 0 {{{STAGE_CK}}}", ""]

    # Delay the clock onto the wire of the eleven cells that ffe_delay hangs on it
    lines += ["Vswap swap 0 0", "Xck_delay ck ckb swap ckd ckbd swapb vbench 0 ck_delay",
              f"Cckd ckd 0 {{{STAGE_CKD}}}", f"Cckbd ckbd 0 {{{STAGE_CKD}}}", ""]

    # Load the wire with the duty replica and the seventh latch, which idle here
    lines += ["Xreplica swapb swap swap swapb ckd ckbd dy dyb vbench 0 sel2",
              f"Cdy dy 0 {{{REPLICA_LINE}}}", f"Cdyb dyb 0 {{{REPLICA_LINE}}}",
              "Vidle idle_d 0 0", "Xidle_latch idle_d ckbd ckd idle_q idle_qb vbench 0 latch_hr",
              f"Cidle_q idle_q 0 {{{LATCH_WIRE}}}", f"Cidle_qb idle_qb 0 {{{LATCH_WIRE}}}", ""]

    # Feed each selector from a latch open while CKD is low (A) and one open while it is high (B)
    for tap in TAPS:
        for slot, clock in (("a", "ckbd ckd"), ("b", "ckd ckbd")):
            drive = latch_drive(pulses[slot]) if tap == tap_pulsed and pulses[slot] else "0"
            lines += [f"V{tap}_d{slot} {tap}_d{slot}_src 0 {drive}",
                      f"R{tap}_d{slot} {tap}_d{slot}_src {tap}_d{slot} {LATCH_SOURCE_OHMS}",
                      f"X{tap}_latch_{slot} {tap}_d{slot} {clock} {tap}_q{slot} {tap}_q{slot}b vbench 0 latch_hr",
                      f"C{tap}_q{slot} {tap}_q{slot} 0 {{{LATCH_WIRE}}}",
                      f"C{tap}_q{slot}b {tap}_q{slot}b 0 {{{LATCH_WIRE}}}"]
        lines += [f"X{tap}_select {tap}_qa {tap}_qb {tap}_qab {tap}_qbb ckd ckbd {tap} {tap}b vbench 0 sel2", ""]

    # Start every latch holding a 0, because the operating point leaves a closed latch undecided
    # QB is the latch's storage node and one of its pins.
    held = " ".join(f"v({net})={corner['vdd']:.6g}"
                    for net in [f"{tap}_q{slot}b" for tap in TAPS for slot in SLOTS] + ["idle_qb"])
    return lines + [f".ic {held}", ""]


def pulse_saved(tap):
    return ["v(txp)", "v(txn)", f"v({tap})", f"v({tap}b)", "i(vsense_p)", "i(vsense_n)",
            f"v(xdut.gate_{tap}p)", f"v(xdut.gate_{tap}n)"]


def pulse_deck(corner, tap, slot, length=None):
    lines = [f"* bastap model block: {tap} run of {RUN_UI} UI and a lone bit from slot {slot.upper()} behind its "
             f"selector into the lane load at {corner['corner']}", ""]
    sources = clocked_tap_sources(corner, (tap, slot))
    lines += driver_lines(corner, REFERENCE, sources, length, far=not echo_free(length, PULSE_STOP))
    saved = " ".join(pulse_saved(tap))
    lines += [f".save {saved}",
              f".tran 1p {PULSE_STOP * 1e12:.6g}p 0 1p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata pulse_{tap}_{slot}.dat {saved}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def split_pulse_run(t, waves, slot):
    """Cut a pulse run where the lone bit's latch input starts to rise, into the run and the lone bit."""
    t = np.asarray(t, dtype=float)
    split = lone_start(slot)
    if t.ndim != 1 or t.size < 2 or not t[0] < split < t[-1]:
        raise ModelError(f"the slot {slot.upper()} pulse run does not reach its lone bit at {split * 1e12:.0f} ps")
    run, lone = t < split, t >= split
    return ((t[run], {name: np.asarray(wave)[run] for name, wave in waves.items()}),
            (t[lone], {name: np.asarray(wave)[lone] for name, wave in waves.items()}))


def admittance_deck(corner):
    """Pad admittance of the driver at the reference codes, without the line."""
    lines = [f"* bastap model block: pad admittance at {corner['corner']}", ""]
    lines += driver_fixture(corner, REFERENCE, {tap: low_drive() for tap in TAPS}, 0)
    lines += ["Ipad_p 0 txp dc 0 ac 0.5", "Ipad_n 0 txn dc 0 ac 0.5 180",
              ".control",
              f"ac lin 1 {ADMITTANCE_HZ:.6g} {ADMITTANCE_HZ:.6g}",
              "let admittance = 1/(v(txp)-v(txn))",
              "let conductance = real(admittance)",
              "let susceptance = imag(admittance)",
              "echo \"pad conductance = $&conductance\"",
              "echo \"pad susceptance = $&susceptance\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pad_admittance(text):
    """Conductance and capacitance of each pad side, from the admittance run's log."""
    found = read_echoes(text, "pad")
    if "conductance" not in found or "susceptance" not in found:
        raise ModelError("the admittance run printed no pad conductance or susceptance")
    conductance, capacitance = found["conductance"], found["susceptance"] / (2 * math.pi * ADMITTANCE_HZ)
    if not 1 / 200 < conductance < 1 / 10 or not 0 < capacitance < 1e-12:
        raise ModelError(f"a pad of {conductance * 1e3:.3f} mS and {capacitance * 1e15:.1f} fF is not a driver pad")
    return conductance, capacitance


# Gray walk of the tail codes
# ngspice's dc sweep falls back to gmin stepping, about 1.2 s a point, when a step switches
# whole tail segments at once, and a step of 44 mV on one code bit still fails where the tail
# unit's inverter crosses its threshold. So the sweep walks the codes in Gray order, where one
# bit changes from a code to the next, and moves that bit over CURRENT_SUBSTEPS points: in one
# step to the lower level of CURRENT_RAMP, in equal steps of about 20 mV to the upper one, and
# in one step to the rail.
CURRENT_SUBSTEPS = 12
CURRENT_RAMP = (0.35, 0.65)


def gray_code(index):
    return index ^ (index >> 1)


def walk_bit(select, bit):
    """Level of one code bit, as a share of the supply, along the Gray walk that a swept voltage selects.

    The sweep moves the voltage by 1 V a point, and every CURRENT_SUBSTEPS points are one code.
    """
    # Round the swept voltage to its point, so that the level has no slope for Newton to follow
    # A slope there extrapolates the first iterate of the next point along the wrong segment
    # of the ramp, and the sweep then falls back to gmin stepping far more often.
    steps = CURRENT_SUBSTEPS
    position = f"(floor(v({select})+0.5)/{steps})"
    index = f"floor({position}+1e-6)"
    fraction = f"max(0,{position}-{index})"

    def gray(number):
        low = f"(floor(({number})/{2 ** bit})-2*floor(({number})/{2 ** (bit + 1)}))"
        high = f"(floor(({number})/{2 ** (bit + 1)})-2*floor(({number})/{2 ** (bit + 2)}))"
        return f"({low}+{high}-2*{low}*{high})"

    # Move fast to the lower level, in equal steps to the upper one, and fast to the rail
    low, high = CURRENT_RAMP
    edge = 1 / steps
    ramp = (f"min(1,max(0,max(min({low / edge:.6g}*{fraction},{low:.6g}+{(high - low) / (1 - 2 * edge):.6g}*"
            f"({fraction}-{edge:.6g})),{high:.6g}+{(1 - high) / edge:.6g}*({fraction}-{1 - edge:.6g}))))")
    now, following = gray(index), gray(f"{index}+1")
    return f"({now}+{ramp}*({following}-{now}))"


def current_deck(corner, tap, options="", descending=False):
    drives = {name: low_drive() for name in TAPS}
    lines = [f"* bastap model block: tail current per code at {corner['corner']}", ""]
    fixture = driver_fixture(corner, {name: 0 for name in TAPS}, drives)

    # Decode each tap's code from a swept bench voltage, so one dc sweep walks the codes
    start = fixture.index(".param precode=0 maincode=0 postcode=0")
    fixture = [line for line in fixture if not line.startswith(tuple("V" + tap + "code" for tap in TAPS))]
    decoders = []
    for name in TAPS:
        decoders.append(f"V{name}_select {name}_select 0 0")
        for bit in range(TAP_BITS[name]):
            decoders.append(f"B{name}code{bit} {name}code{bit} 0 V={{vdd}}*{walk_bit(f'{name}_select', bit)}")
    lines += fixture[:start] + decoders + fixture[start + 1:]

    # Sweep one tap with the other two off
    top = (2 ** TAP_BITS[tap] - 1) * CURRENT_SUBSTEPS
    sweep = f"dc v{tap}_select {top} 0 -1" if descending else f"dc v{tap}_select 0 {top} 1"
    lines += ([f".options {options}"] if options else []) + [
        ".control", "set wr_singlescale", "set wr_vecnames", sweep,
        "let drawn = -i(vdd) - i(vrx)", f"wrdata current_{tap}.dat drawn", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner):
    drives = {tap: low_drive() for tap in TAPS}
    drives["main"] = ("dc {vdd} ac 1", "0")
    lines = [f"* bastap model block: far-end noise at {corner['corner']}", ""]
    lines += driver_fixture(corner, REFERENCE, drives)
    lines += [".control",
              f"noise v(rxp,rxn) vmain_a dec 20 {NOISE_START_HZ:.4g} {NOISE_STOP_HZ:.4g}",
              "setplot noise2",
              "let total = onoise_total",
              "echo \"noise total = $&total\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Duty runs: one transient from zero for each trim code and SWAP value
# CKD is read at every code, and the replica and the tap lines around the nominal code, where
# the locks sit. At the top code with doubled wires at ss, CKD's low phase is too short for the
# replica to follow. One more run at the nominal code starts duty_rc DUTY_PROBE volts out of
# balance, to measure how much of duty_rc's state the replica's average carries. The codes
# are not chained in one transient, because the leak correction holds only between runs whose
# duty_rc states came the same way from the start (chained, the replica's gain moved from
# 3.39 to 2.48 at ss with doubled wires). A run stops DUTY_MARGIN after its last reading: the
# window of the averages, or the three CK periods that hold CKD's two whole periods. CKD alone
# settles sooner than the averages (at ss with doubled wires, codes 0 and 127 read the same
# from 360 ps to 2.4 ns within 0.01 ps), so the runs that read it alone start at DUTY_CKD_SETTLE.
DUTY_CODES = (0, 64, 127)
NOMINAL_CODE = 64
SLOPE_CODES = (56, 72)
DUTY_STEPS = ((0, 0), (56, 0), (64, 0), (72, 0), (127, 0), (64, 1))
DUTY_SETTLE = 520e-12
DUTY_CKD_SETTLE = 360e-12
DUTY_PROBE = 0.06
DUTY_PERIODS = 4
CK_PERIOD = 2 * UI
DUTY_MARGIN = CK_PERIOD / 8


def duty_deck(corner):
    lines = [f"* bastap model block: duty trim at CKD and the replica's RC average at {corner['corner']}", "",
             f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in ("clkgen.sp", "ffe_delay.sp", "duty_detector.sp")]
    lines.append("")

    # Supply ramp and the 12.5 GHz bench clock with 10 ps edges through 50 ohm, rising from 20 ps
    # The dividers' loops defeat the operating point, so every run starts from zero.
    lines += ["Vdd vdd 0 PWL(0 0 100p {vdd})", clock_source("Bckp", "ckp_src", False, start=20e-12),
              clock_source("Bckn", "ckn_src", True, start=20e-12), "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50", ""]

    # Trim code and SWAP, set for each run
    lines.append(f".param code={NOMINAL_CODE} swapped=0")
    for bit in range(7):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}")
    lines.append("Vswap swap 0 {vdd*swapped}")

    # Clock path, delay stage with its replica, and detector, with their loads
    lines += ["Xclock ckp ckn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ck ckb c2 c4 c8 wck vdd 0 clkgen",
              f"Cspine_ck ck 0 {{{CK_SPINE}}}", f"Cspine_ckb ckb 0 {{{CK_SPINE}}}",
              f"Cload_c2 c2 0 {{2*2f + {C2_RUN}}}", f"Cload_c4 c4 0 {{4*2f + {C4_RUN}}}",
              f"Cload_c8 c8 0 {{8*2f + {C8_RUN}}}", f"Cload_wck wck 0 {{16*2f + 3f + {WCK_ROUTE}}}",
              "Ve e_src 0 {vdd}", "Vo o_src 0 0", "Re e_src e 200", "Ro o_src o 200",
              f"Cline_e e 0 {{{STREAM}}}", f"Cline_o o 0 {{{STREAM}}}",
              "Xdelay e o ck ckb swap pre preb main mainb post postb dy dyb vdd 0 ffe_delay"]
    lines += [f"Ctap_{net} {net} 0 {{{TAP_LINE} + 1.5f}}" for net in ("pre", "preb", "main", "mainb", "post", "postb")]
    lines += [f"Cline_dy dy 0 {{{REPLICA_LINE}}}", f"Cline_dyb dyb 0 {{{REPLICA_LINE}}}",
              "Xdetector dy dyb wck dcc_up vdd 0 duty_detector", f"Cload_up dcc_up 0 {{2f + {DCC_UP_LINE}}}", ""]

    # Start duty_rc at mid supply, or unbalanced for the probe run
    lines.append(".param probe=0")
    nodes = (("xdetector.avg", "xdetector.xaverage.mid", "+"), ("xdetector.avgb", "xdetector.xaverage.midb", "-"))
    lines.append(".ic " + " ".join(f"v({node})={{vdd/2 {sign} probe/2}}" for *pair, sign in nodes for node in pair))

    end = DUTY_SETTLE + DUTY_PERIODS * CK_PERIOD
    window = f"from={DUTY_SETTLE * 1e12:.4g}p to={end * 1e12:.4g}p"
    saved = " ".join(f"v({net}) v({net}b)" for net in TAPS)
    lines += ["", f".save v(xdelay.ckd) v(dy) v(dyb) v(vdd) {saved} "
                  "v(xdetector.xaverage.mid) v(xdetector.xaverage.midb)", ".control"]
    runs = [(code, swap, 0.0) for code, swap in DUTY_STEPS] + [(NOMINAL_CODE, 0, DUTY_PROBE)]
    for index, (code, swap, probe) in enumerate(runs):
        lines += [f"alterparam code={code}", f"alterparam swapped={swap}", f"alterparam probe={probe:g}", "reset"]
        averaged = code == NOMINAL_CODE or code in SLOPE_CODES
        begin = DUTY_SETTLE if averaged else DUTY_CKD_SETTLE
        stop = (end if averaged else begin + 3 * CK_PERIOD) + DUTY_MARGIN
        lines += [f"tran 1p {stop * 1e12:.4g}p 0 1p uic", "let supply = vecmax(v(vdd))", "let half = supply/2"]
        if index == 0:
            lines.append("echo \"duty supply = $&supply\"")

        # Measure CKD's high time less its low time over two periods after the clock path settles
        if not swap and not probe:
            lines += [f"meas tran fall_a when v(xdelay.ckd)=$&half fall=1 td={begin * 1e12:.4g}p",
                      "meas tran rise_a when v(xdelay.ckd)=$&half rise=1 td=$&fall_a",
                      "meas tran fall_b when v(xdelay.ckd)=$&half fall=1 td=$&rise_a",
                      "meas tran rise_b when v(xdelay.ckd)=$&half rise=1 td=$&fall_b",
                      "meas tran fall_c when v(xdelay.ckd)=$&half fall=1 td=$&rise_b",
                      "let value = 1e12*((fall_b - rise_a) - (rise_a - fall_a) + (fall_c - rise_b) - (rise_b - fall_b))/2",
                      f"echo \"duty ckd {code} = $&value\""]

        # Average DY less DYB and duty_rc's first section over whole CK periods, and each tap line
        # The tap selectors pass the static latch outputs, so each tap line is a clock of its own.
        if averaged:
            suffix = "_swap" if swap else "_probe" if probe else ""
            pairs = [(f"average{suffix}", "dy", "dyb"),
                     (f"state{suffix}", "xdetector.xaverage.mid", "xdetector.xaverage.midb")]
            pairs += [] if swap or probe else [(tap, tap, f"{tap}b") for tap in TAPS]
            for name, true, complement in pairs:
                lines += [f"meas tran area_true integ v({true}) {window}",
                          f"meas tran area_complement integ v({complement}) {window}",
                          f"let value = 1e3*(area_true - area_complement)/{(end - DUTY_SETTLE) * 1e12:.6g}e-12",
                          f"echo \"duty {name} {code} = $&value\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def far_end_deck(pad_pulses, admittance, stop, length=None):
    """One line a tap, driven at the pad by the Norton equivalent of its pad pulse.

    Each source gives the current into the line plus what the pad's own conductance and
    capacitance draw, into that conductance and capacitance, so the pad follows its record
    and then terminates the line as the driver does when the far end's reflection returns.
    """
    conductance, capacitance = admittance
    lines = ["* bastap model block: far-end pulses of the pad pulses", "",
             f".include {ROOT / 'spice' / 'channel.sp'}", ""]
    for tap in TAPS:
        times, voltage, current = pad_pulses[tap]
        norton = current + conductance * voltage + capacitance * np.gradient(voltage, times)

        # Start and end every source at zero
        # The pad is already moving where the line crosses zero, and the deck's operating point
        # would hold that first current as an offset of the far end until the pulse arrives.
        norton[0], norton[-1] = 0.0, 0.0
        points = " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(times, norton))
        lines += [f"I{tap} 0 pad_{tap} PWL({points})",
                  f"R{tap}_pad pad_{tap} 0 {1 / conductance:.6g}", f"C{tap}_pad pad_{tap} 0 {capacitance:.6g}",
                  f"X{tap} pad_{tap} far_{tap} channel_line length={channel_length(length):.6g}",
                  f"R{tap} far_{tap} 0 {RX_OHMS}", f"C{tap} far_{tap} 0 {RX_FARADS}", ""]
    saved = " ".join(f"v(far_{tap})" for tap in TAPS)
    lines += [f".save {saved}",
              f".tran 1p {stop * 1e12:.6g}p 0 1p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata far.dat {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise ModelError(f"{path} has no time header")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path} holds a line that is not numeric") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise ModelError(f"{path} is garbled")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path} holds a time or value that is not usable")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return data[:, 0], columns


def line_pulse(t, line, start, stop, width_ui=1):
    """Rising and falling zero crossings of the one pulse of width_ui UI that a tap line makes in a window."""
    inside = np.nonzero((t >= start) & (t < stop))[0]
    if inside.size < 10:
        raise ModelError(f"the pulse run holds too few points from {start * 1e12:.0f} to {stop * 1e12:.0f} ps")
    high = line[inside] > 0
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if high[0] or rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise ModelError(f"the line makes {rises.size} rises and {falls.size} falls from {start * 1e12:.0f} "
                         f"to {stop * 1e12:.0f} ps, not one pulse from low")

    def crossing(position):
        index = inside[position]
        return t[index] - line[index] * (t[index + 1] - t[index]) / (line[index + 1] - line[index])

    rise, fall = crossing(rises[0]), crossing(falls[0])
    if not (width_ui - 0.5) * UI < fall - rise < (width_ui + 0.5) * UI:
        raise ModelError(f"the line pulse from {rise * 1e12:.1f} ps is {(fall - rise) * 1e12:.1f} ps wide, "
                         f"not {width_ui} UI")
    return rise, fall


def pad_pulses(records, width_ui=RUN_UI):
    """Each tap's pad pulse from the rise of its line, the mean of its runs from slots A and B.

    records holds, for every tap and slot, the time points and at each of them the pad
    voltage, the tap line and the current into the line, all differential. The baseline is
    the mean over the 60 ps before the line rises. Returns, for every tap, the time grid from
    the rise with the pad voltage and line current on it, and the width of every line pulse.
    """
    grid = np.arange(0.0, PAD_RECORD + STEP / 2, STEP)
    pulses, widths = {}, {}
    for tap in TAPS:
        voltages, currents = [], []
        for slot in SLOTS:
            if (tap, slot) not in records:
                raise ModelError(f"there is no {tap} pulse in slot {slot.upper()}")
            t, pad, line, current = (np.asarray(wave, dtype=float) for wave in records[tap, slot])
            if t.ndim != 1 or any(wave.shape != t.shape for wave in (pad, line, current)):
                raise ModelError(f"the {tap} {slot.upper()} waves do not match their time points")
            if not all(np.all(np.isfinite(wave)) for wave in (t, pad, line, current)) or np.any(np.diff(t) <= 0):
                raise ModelError(f"the {tap} {slot.upper()} run holds a time or value that is not usable")
            try:
                rise, fall = line_pulse(t, line, SETTLE_CYCLES * CLOCK_PERIOD, t[-1], width_ui)
            except ModelError as error:
                raise ModelError(f"the {tap} line in slot {slot.upper()}: {error}") from None
            if rise + PAD_RECORD > t[-1]:
                raise ModelError(f"the {tap} {slot.upper()} run ends {(t[-1] - rise) * 1e12:.0f} ps after the line "
                                 f"rises, short of the {PAD_RECORD * 1e12:.0f} ps record")
            widths[tap, slot] = fall - rise

            # Remove the baseline before the rise
            before = (t > rise - BASELINE) & (t < rise)
            if np.count_nonzero(before) < 5:
                raise ModelError(f"too few points before the {tap} {slot.upper()} pulse")
            voltage = np.interp(rise + grid, t, pad) - pad[before].mean()
            peak = np.max(np.abs(voltage))
            if peak < 1e-3:
                raise ModelError(f"the {tap} tap moved the pad by only {peak * 1e3:.3f} mV in slot {slot.upper()}")

            # Fail when the pulse has not settled by the end of its record
            residue = np.max(np.abs(voltage[-10:]))
            if residue > PAD_SETTLED * peak:
                raise ModelError(f"the {tap} {slot.upper()} pad pulse keeps {residue / peak:.1%} of its peak "
                                 "at its end")
            voltages.append(voltage)
            currents.append(np.interp(rise + grid, t, current) - current[before].mean())

        # Average the two slots, whose widths differ by the duty error of CKD
        voltage, current = (voltages[0] + voltages[1]) / 2, (currents[0] + currents[1]) / 2
        voltage[-1], current[-1] = 0.0, 0.0
        pulses[tap] = (grid, voltage, current)
    return pulses, widths


def gate_widths(records, width_ui):
    """Width of the pulse at each predriver output, from its zero crossings.

    records holds, for every tap and slot, the time points and the differential predriver
    output, which may swing either way from its level before the pulse.
    """
    widths = {}
    for (tap, slot), (t, gate) in records.items():
        t, gate = np.asarray(t, dtype=float), np.asarray(gate, dtype=float)
        if t.ndim != 1 or gate.shape != t.shape or not np.all(np.isfinite(gate)) or np.any(np.diff(t) <= 0):
            raise ModelError(f"the {tap} {slot.upper()} predriver output is garbled")
        start = np.searchsorted(t, SETTLE_CYCLES * CLOCK_PERIOD)
        if start >= t.size:
            raise ModelError(f"the {tap} {slot.upper()} run ends before its pulse")
        sign = -1.0 if gate[start] > 0 else 1.0
        try:
            rise, fall = line_pulse(t, sign * gate, t[start], t[-1], width_ui)
        except ModelError as error:
            raise ModelError(f"the {tap} predriver output in slot {slot.upper()}: {error}") from None
        widths[tap, slot] = fall - rise
    return widths


def lone_edge_shifts(run_widths, lone_widths, run_ui=RUN_UI):
    """Shift of the edge that ends a one-UI run against one that ends a settled run, each tap.

    Both widths are taken at the predriver output from slots A and B and averaged, so the
    duty error of CKD cancels. A negative shift is an early edge.
    """
    shifts = {}
    for tap in TAPS:
        if any((tap, slot) not in widths for widths in (run_widths, lone_widths) for slot in SLOTS):
            raise ModelError(f"the {tap} predriver widths lack a slot")
        run = np.mean([run_widths[tap, slot] for slot in SLOTS]) - run_ui * UI
        lone = np.mean([lone_widths[tap, slot] for slot in SLOTS]) - UI
        shift = lone - run
        if not np.isfinite(shift) or abs(shift) > UI / 4:
            raise ModelError(f"the {tap} edge after a lone bit moves by {shift * 1e12:.2f} ps, beyond a quarter UI")
        shifts[tap] = float(shift)
    return shifts


def record_length(pulse, fraction=TAIL_FRACTION, longest=MAX_RECORD_UI, guard=GUARD_UI, phases=PHASES):
    """Whole UIs of a pulse up to and including one whole UI below fraction of its peak.

    The pulse must go on at least guard UIs past the record, so that the tail is seen to stay
    below the fraction, and the record may be at most longest UIs.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 * phases:
        raise ModelError(f"a pulse of shape {pulse.shape} is too short to measure its tail")
    if not np.all(np.isfinite(pulse)):
        raise ModelError("the pulse holds a value that is not finite")
    if not 0 < fraction < 1:
        raise ModelError(f"a tail fraction of {fraction} is out of range")
    peak = np.max(np.abs(pulse))
    if peak <= 0:
        raise ModelError("the pulse is flat")
    last = int(np.nonzero(np.abs(pulse) >= fraction * peak)[0][-1])
    length = last // phases + 2
    if length > longest:
        tail = np.max(np.abs(pulse[longest * phases:])) / peak
        raise ModelError(f"the pulse keeps {tail:.3%} of its peak after {longest} UI, the longest record, "
                         f"and reaches {fraction:.3%} of it as late as {last / phases:.1f} UI")
    if pulse.size < (length + guard) * phases:
        raise ModelError(f"the pulse ends {pulse.size / phases - length:.1f} UI after its {length} UI record, "
                         f"short of the {guard} UI that show its tail stays below {fraction:.3%} of its peak")
    return length


def one_ui_pulse(run, run_ui, phases=PHASES):
    """One-UI pulse of the step whose runs of run_ui UI are given, on the same grid."""
    if isinstance(run_ui, bool) or not isinstance(run_ui, int) or run_ui < 1:
        raise ModelError(f"a run of {run_ui!r} UI is not a whole number of UI")
    run = np.asarray(run, dtype=float)
    if run.ndim != 1 or run.size < (run_ui + 2) * phases or not np.all(np.isfinite(run)):
        raise ModelError(f"a run response of shape {run.shape} is too short or garbled for a run of {run_ui} UI")

    # Sum the runs into the step, then take the step less itself one UI later
    step = run.copy()
    for index in range(run_ui * phases, step.size):
        step[index] += step[index - run_ui * phases]
    return step - np.concatenate([np.zeros(phases), step[:-phases]])


def read_echoes(text, prefix):
    found = {}
    pattern = re.compile(rf"^{prefix} (\S+(?: \S+)?) = (\S+)\s*$", re.M)
    for key, value in pattern.findall(text):
        try:
            found[key] = float(value)
        except ValueError:
            raise ModelError(f"ngspice printed '{prefix} {key} = {value}'") from None
    return found


def current_table(folder, tap):
    """Tail current of a tap per code, less the current drawn with its code at 0."""
    path = folder / f"current_{tap}.dat"
    if not path.is_file():
        raise ModelError(f"the current run wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    codes = 2 ** TAP_BITS[tap]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path} holds a line that is not numeric") from None
    if data.ndim != 2 or data.shape[1] != 2:
        raise ModelError(f"{path} is garbled")

    # Keep the points that land on a code of the walk, and order them by code
    position = data[:, 0] / CURRENT_SUBSTEPS
    data = data[np.abs(position - np.round(position)) < 1e-6]
    index = np.round(data[:, 0] / CURRENT_SUBSTEPS).astype(int)
    if data.shape[0] != codes or sorted(index.tolist()) != list(range(codes)):
        raise ModelError(f"{path} does not hold codes 0 to {codes - 1}")
    data = data[np.argsort([gray_code(number) for number in index])]
    table = data[:, 1] - data[0, 1]
    if np.any(np.diff(table) <= 0):
        raise ModelError(f"the {tap} tail current does not rise with its code: {table}")
    return [float(value) for value in table]


# Sweeps tried in turn for each tap's current table
# ngspice's dc sweep of the whole driver fails now and then at one code, at a corner that
# changes with the circuit, and the same sweep downwards or with looser absolute
# tolerances (far below the microampere steps of the table) gets through. A point that Newton
# reaches from its neighbour converges less tightly than one that gmin stepping finds, by up
# to 0.04 % of a code's current at ss, so the first two sweeps tighten reltol to 1e-4.
CURRENT_SWEEPS = (("reltol=1e-4", False), ("reltol=1e-4", True), ("abstol=1e-10 vntol=1e-5", False),
                  ("abstol=1e-10 vntol=1e-5", True))


def current_tables(corner, folder):
    tables = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for tap in TAPS:
        problems = []
        for attempt, (options, descending) in enumerate(CURRENT_SWEEPS):
            deck = f"current_{tap}.sp"
            (folder / deck).write_text(current_deck(corner, tap, options, descending))
            (folder / f"current_{tap}.dat").unlink(missing_ok=True)
            try:
                run_ngspice(folder, deck)
                tables[tap] = current_table(folder, tap)
                break
            except ModelError as error:
                problems.append(f"sweep {attempt + 1}: {str(error).splitlines()[0]}")
                print(f"model: the {tap} current sweep {attempt + 1} failed, trying the next", flush=True)
        else:
            raise ModelError(f"every {tap} current sweep failed: " + "; ".join(problems))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return tables, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def duty_parameters(text):
    """Trim step at CKD, and the UI mismatch and skew that the replica shows the detector.

    DY and DYB droop into duty_rc, so each replica average is first taken to the value that duty_rc
    settles to, with the leak of duty_rc's state into the average measured by the probe run. Each
    average (a line less its complement over whole CK periods, in mV) is then turned into ps of
    CKD mismatch with its own slope between the codes either side of the nominal one. SWAP
    inverts the replica's view of the two clock phases but not its skew, so half the difference
    of the two views at the nominal code is the UI mismatch, and half their sum is the skew.
    """
    found = read_echoes(text, "duty")

    def value(key):
        if key not in found:
            raise ModelError(f"the duty run printed no '{key}'")
        return found[key]

    # Trim step and range at CKD
    low, ckd, high = (value(f"ckd {code}") for code in DUTY_CODES)
    if not low < ckd < high:
        raise ModelError(f"the CKD mismatch does not rise with the trim code: {low}, {ckd}, {high} ps")
    below, above = SLOPE_CODES
    ckd_below, ckd_above = value(f"ckd {below}"), value(f"ckd {above}")
    if not ckd_below < ckd < ckd_above:
        raise ModelError(f"the CKD mismatch does not rise from code {below} to {above}: "
                         f"{ckd_below}, {ckd}, {ckd_above} ps")

    # Leak of duty_rc's first section into the replica average, from the probe run
    nominal = NOMINAL_CODE
    shift = value(f"state {nominal}") - value(f"state_probe {nominal}")
    if abs(shift) < 0.25 * DUTY_PROBE * 1e3:
        raise ModelError(f"the probe run moved duty_rc by only {shift:.3f} mV")
    leak = (value(f"average {nominal}") - value(f"average_probe {nominal}")) / shift
    if not 0 <= leak < 0.5:
        raise ModelError(f"the replica average leaks {leak:.3f} of duty_rc's state, outside 0 to 0.5")

    def settled(name, code):
        return (value(f"{name} {code}") - leak * value(f"{name.replace('average', 'state')} {code}")) / (1 - leak)

    def view(first, middle, last, name):
        # Slope against CKD, and the nominal code's average in ps of CKD mismatch
        if not (first < middle < last or first > middle > last):
            raise ModelError(f"the {name} average does not follow CKD from code {below} to {above}: "
                             f"{first}, {middle}, {last} mV")
        slope = (last - first) / (ckd_above - ckd_below)
        return slope, middle / slope

    # Replica with SWAP clear and set
    slope, clear = view(*(settled("average", code) for code in (below, nominal, above)), "replica")
    if slope <= 0:
        raise ModelError(f"the replica's average falls as CKD's high phase grows ({slope:.3f} mV/ps)")
    swapped = settled("average_swap", nominal) / slope
    mismatch = (clear - swapped) / 2

    # Tap lines against the replica, and the worst of them
    taps = {tap: view(*(value(f"{tap} {code}") for code in (below, nominal, above)), tap)[1] for tap in TAPS}
    worst = max(TAPS, key=lambda tap: abs(taps[tap] - mismatch))

    supply = value("supply")
    if not supply > 0:
        raise ModelError(f"the duty run printed a supply of {supply} V")
    return {"step_ps": (high - low) / (DUTY_CODES[-1] - DUTY_CODES[0]), "nominal_mismatch_ps": mismatch,
            "skew_ps": (clear + swapped) / 2, "offset_ps": 0.0, "ckd_mismatch_ps": ckd, "leak": leak,
            "slope_mv_per_ps": slope, "replica_gain": slope / (supply * 1e3 / (CK_PERIOD * 1e12)),
            "tap_mismatch_ps": taps, "tap_difference_ps": taps[worst] - mismatch, "worst_tap": worst,
            "range_ps": (low - ckd, high - ckd), "source": "blocks"}


def simulate_blocks(corner, folder):
    """Run the block decks at the corner and return the model's parameters."""
    write_spiceinit(folder)
    cpu = {}

    # Tail current per code
    currents, cpu["current"] = current_tables(corner, folder)
    print(f"model: tail current at full code: pre {currents['pre'][-1] * 1e3:.3f} mA, "
          f"main {currents['main'][-1] * 1e3:.3f} mA, post {currents['post'][-1] * 1e3:.3f} mA", flush=True)

    # Far-end noise
    (folder / "noise.sp").write_text(noise_deck(corner))
    cpu["noise"], text = run_ngspice(folder, "noise.sp")
    found = read_echoes(text, "noise")
    if "total" not in found or not found["total"] > 0:
        raise ModelError("the noise run printed no total")
    driver_noise = found["total"]
    print(f"model: far-end noise of the driver and load {driver_noise * 1e3:.3f} mV rms", flush=True)

    # Tap runs and lone bits behind the selectors, one of each a tap and slot
    length = channel_length()
    print(f"model: channel {length:g} times the 14 dB line", flush=True)
    records, gates, lone_gates = {}, {}, {}
    cpu["pulse"] = 0.0
    for tap, slot in PULSE_ORDER:
        saved = pulse_saved(tap)
        deck = f"pulse_{tap}_{slot}.sp"
        (folder / deck).write_text(pulse_deck(corner, tap, slot, length))
        cpu["pulse"] += run_ngspice(folder, deck)[0]
        t, waves = read_columns(folder / f"pulse_{tap}_{slot}.dat", saved)
        if t[-1] < PULSE_STOP - STEP:
            raise ModelError(f"the {tap} {slot.upper()} pulse run stops at {t[-1] * 1e12:.0f} ps, short of "
                             f"{PULSE_STOP * 1e12:.0f} ps")
        (t, waves), (lone_t, lone_waves) = split_pulse_run(t, waves, slot)
        gates[tap, slot] = (t, waves[saved[6]] - waves[saved[7]])
        lone_gates[tap, slot] = (lone_t, lone_waves[saved[6]] - lone_waves[saved[7]])
        records[tap, slot] = (t, waves[saved[0]] - waves[saved[1]], waves[saved[2]] - waves[saved[3]],
                              waves[saved[4]] - waves[saved[5]])
    pads, widths = pad_pulses(records)
    print(f"model: tap line runs of {RUN_UI} UI from slots A and B: " + ", ".join(
        f"{tap} {widths[tap, 'a'] * 1e12:.2f} and {widths[tap, 'b'] * 1e12:.2f} ps" for tap in TAPS), flush=True)

    # Shift of the edge that ends a lone bit, at the predriver outputs
    run_widths, lone_widths = gate_widths(gates, RUN_UI), gate_widths(lone_gates, 1)
    shifts = lone_edge_shifts(run_widths, lone_widths)
    print("model: predriver lone bits in slots A and B: " + ", ".join(
        f"{tap} {lone_widths[tap, 'a'] * 1e12:.2f} and {lone_widths[tap, 'b'] * 1e12:.2f} ps" for tap in TAPS)
        + "; edge after a lone bit moved by " + ", ".join(f"{tap} {shifts[tap] * 1e12:+.2f} ps" for tap in TAPS),
        flush=True)

    # Pad admittance, then the far end of every pad pulse
    (folder / "admittance.sp").write_text(admittance_deck(corner))
    cpu["admittance"], text = run_ngspice(folder, "admittance.sp")
    admittance = pad_admittance(text)
    print(f"model: pad {1 / admittance[0]:.2f} ohm and {admittance[1] * 1e15:.1f} fF a side without the line",
          flush=True)
    (folder / "far.sp").write_text(far_end_deck(pads, admittance, FAR_END_STOP, length))
    cpu["far_end"], _ = run_ngspice(folder, "far.sp")
    t, waves = read_columns(folder / "far.dat", [f"v(far_{tap})" for tap in TAPS])
    if t[-1] < FAR_END_STOP - STEP:
        raise ModelError(f"the far-end run stops at {t[-1] * 1e9:.3f} ns, short of {FAR_END_STOP * 1e9:.3f} ns")

    # Per-unit-symbol run responses, normalised to the tail current at the reference code
    # The line went from -1 to +1 and back, twice the response to a unit symbol.
    grid = np.arange(int(round((FAR_END_STOP - 2 * STEP) / STEP))) * STEP
    responses = {tap: np.interp(grid, t, waves[f"v(far_{tap})"]) / 2 / currents[tap][REFERENCE[tap]]
                 for tap in TAPS}

    # End the record where every tap's tail stays below the fraction
    record_ui = max(record_length(responses[tap]) for tap in TAPS)
    pulses = {tap: responses[tap][:record_ui * PHASES] for tap in TAPS}
    print(f"model: pulse record {record_ui} UI, tails below {TAIL_FRACTION:.2%} of their peaks", flush=True)
    units = {tap: one_ui_pulse(pulses[tap], RUN_UI) for tap in TAPS}
    print("model: far-end peaks per mA of the one-UI pulses: " + ", ".join(
        f"{tap} {units[tap][np.argmax(np.abs(units[tap]))]:.2f} mV" for tap in TAPS), flush=True)

    # Duty trim at CKD, and the UI mismatch and skew that the replica's RC average shows
    (folder / "duty.sp").write_text(duty_deck(corner))
    cpu["duty"], text = run_ngspice(folder, "duty.sp")
    duty = duty_parameters(text)
    print(f"model: trim step {duty['step_ps']:.3f} ps a code, CKD mismatch {duty['ckd_mismatch_ps']:.3f} ps at "
          f"code {NOMINAL_CODE}", flush=True)
    print(f"model: the replica average moves {duty['slope_mv_per_ps']:.3f} mV per ps of CKD mismatch (gain "
          f"{duty['replica_gain']:.3f}, leak {duty['leak']:.3f}) and shows {duty['nominal_mismatch_ps']:.3f} ps of UI mismatch and "
          f"{duty['skew_ps']:.3f} ps of skew at code {NOMINAL_CODE}", flush=True)
    print("model: tap lines at code " + str(NOMINAL_CODE) + ": " + ", ".join(
        f"{tap} {duty['tap_mismatch_ps'][tap]:.3f} ps" for tap in TAPS), flush=True)

    return {
        "corner": corner["corner"],
        "pulse": pulses,
        "run_ui": RUN_UI,
        "lone_shift": shifts,
        "record_ui": record_ui,
        "channel_length": length,
        "current": currents,
        "driver_noise": driver_noise,
        "duty": duty,
        "cpu": cpu,
    }


# Model run


def check_setting(setting):
    for tap in TAPS:
        value = setting.get(tap)
        if not isinstance(value, int) or not 0 <= value < 2 ** TAP_BITS[tap]:
            raise ModelError(f"setting {setting} has no valid {tap} code")
    if sum(setting[tap] for tap in TAPS) > MAX_UNITS:
        raise ModelError(f"setting {setting} asks for more than {MAX_UNITS} units")
    return {tap: setting[tap] for tap in TAPS}


def run_binary(folder):
    if not MODEL_BINARY.is_file():
        raise ModelError(f"{MODEL_BINARY.relative_to(ROOT)} is missing: build it with make model")
    log = folder / "model.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            result = run_simulation([str(MODEL_BINARY), "+parameters=model.parameters", "+samples=samples.txt"],
                                    MODEL_CPU_S, urgent=True, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    except CoreError as error:
        raise ModelError(f"{error}; see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^%(Error|Fatal|Warning)", text, re.M):
        tail = "\n".join(text.splitlines()[-10:])
        raise ModelError(f"the model failed (exit {result.returncode}); see {log}\n{tail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), text


def run_model(corner, folder, settings):
    """Simulate the blocks at the corner, run the model on them and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = [check_setting(setting) for setting in settings]
    started = time.time()

    parameters = simulate_blocks(corner, folder)
    parameters = dict(parameters, settings=settings)
    write_parameters(folder / "model.parameters", parameters)
    print(f"model: block simulations took {sum(parameters['cpu'].values()):.0f} CPU s ("
          + ", ".join(f"{name} {cpu:.0f}" for name, cpu in parameters["cpu"].items()) + ")", flush=True)

    model_cpu, text = run_binary(folder)
    figures, eye_mv, eye_width = read_model_output(text, settings)
    print(f"model: the model took {model_cpu:.1f} CPU s", flush=True)
    for setting, height, width in zip(settings, eye_mv, eye_width):
        print(f"model: pre {setting['pre']} main {setting['main']} post {setting['post']} gives an eye of "
              f"{height:.2f} mV and {width:.3f} UI", flush=True)

    # Check the model's eye on its own samples, then estimate the bathtub
    bits, samples = read_samples(folder / "samples.txt", PHASES)
    if bits.size != int(figures["bits"]):
        raise ModelError(f"the model measured {int(figures['bits'])} bits and wrote {bits.size}")
    eye = eye_from_samples(samples, bits)
    if abs(eye.height * 1e3 - figures["eye_height_mv"]) > 1e-3 or abs(eye.width_ui - figures["eye_width_ui"]) > 1e-3:
        raise ModelError(f"the samples give an eye of {eye.height * 1e3:.4f} mV and {eye.width_ui:.4f} UI, "
                         f"the model printed {figures['eye_height_mv']:.4f} mV and {figures['eye_width_ui']:.4f} UI")
    noise = math.hypot(parameters["driver_noise"], RX_NOISE_V)
    ber = ber_profile(samples.reshape(-1), bits, PHASES, noise, RJ_S, STEP)
    bathtub = float(bathtub_width(ber, TARGET_BER))

    chosen = {tap: int(figures[f"{tap}_code"]) for tap in TAPS}
    currents = parameters["current"]
    main = currents["main"]
    result_figures = {
        "eye_height_mv": figures["eye_height_mv"],
        "eye_width_ui": figures["eye_width_ui"],
        "bathtub_width_ui": bathtub,
        "pre_code": chosen["pre"],
        "main_code": chosen["main"],
        "post_code": chosen["post"],
        "bits": int(figures["bits"]),
        "dj_ui": 1.0 - figures["eye_width_ui"],
        "rj_ps": RJ_S * 1e12,
        "jitter_gain": CLOCK_JITTER_GAIN,
        "noise_mv": noise * 1e3,
        "driver_noise_mv": parameters["driver_noise"] * 1e3,
        "rx_noise_mv": RX_NOISE_V * 1e3,
        "target_ber": TARGET_BER,
        "trim_code": int(figures["trim_code"]),
        "lock_code_clear": int(figures["lock_code_clear"]),
        "lock_code_set": int(figures["lock_code_set"]),
        "ui_mismatch_ps": figures["ui_mismatch_ps"],
        "dcc_locked": int(figures["dcc_locked"]),
        "dcc_fail": int(figures["dcc_fail"]),
        "main_unit_drop_pct": (1 - main[31] / 31 / main[1]) * 100,
        "tail_ma_at_chosen": sum(currents[tap][chosen[tap]] for tap in TAPS) * 1e3,
        "trim_step_ps": parameters["duty"]["step_ps"],
        "mismatch_code64_ps": parameters["duty"]["nominal_mismatch_ps"],
        "ckd_mismatch_code64_ps": parameters["duty"]["ckd_mismatch_ps"],
        "replica_skew_ps": parameters["duty"]["skew_ps"],
        "replica_gain": parameters["duty"]["replica_gain"],
        "tap_difference_ps": parameters["duty"]["tap_difference_ps"],
        "channel_length": parameters["channel_length"],
        "pulse_record_ui": parameters["record_ui"],
        "block_cpu_s": sum(parameters["cpu"].values()),
        "model_cpu_s": model_cpu,
    }
    print(f"model: {corner['corner']} done in {time.time() - started:.0f} s", flush=True)
    return {"figures": result_figures, "chosen": chosen, "eye_mv": eye_mv, "eye_width_ui": eye_width}


def corner_from_environment():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ModelError("the model bench runs under signoff, which sets " + ", ".join(missing))
    return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"])}


def main():
    try:
        corner = corner_from_environment()
        result = run_model(corner, corner["dir"] / "model", [])
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
