#!/usr/bin/env python3
# Channel pulse check

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cores import CoreError, run_simulation  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.sp"
DEFAULT_RUN = ROOT / "build" / "channel_check"

# Sweep and pulse
FREQ_STEP = 50e6
FREQ_POINTS = 2001
TIME_STEP = 0.5e-12
TRAN_STOP = 8e-9
AMPLITUDE = 0.2
WIDTH = 40e-12
EDGE = 4e-12
START = 100e-12

# Tolerances
# Both runs solve the same linear network, so they differ only by integration error and by
# the sweep's cut at 100 GHz, about 0.01 % of the peak here. The limits leave room for a
# coarser step and still catch half a sample of shift, a swapped sign or a factor of 2.
PEAK_TOLERANCE = 0.01
PEAK_TIME_TOLERANCE = 0.25e-12
RMS_TOLERANCE = 0.01
WINDOW_LEVEL = 0.01


class CheckError(Exception):
    pass


def pulse_spectrum(freq, amplitude=AMPLITUDE, width=WIDTH, edge=EDGE, start=START):
    """Spectrum of a trapezoid whose edges take edge seconds and whose 50 % width is width."""
    centre = start + (edge + width) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_wave(time, amplitude=AMPLITUDE, width=WIDTH, edge=EDGE, start=START):
    corners = [start, start + edge, start + width, start + width + edge]
    return np.interp(time, corners, [0.0, amplitude, amplitude, 0.0])


def pulse_from_s21(freq, s21, samples, **pulse):
    """Far-end differential pulse on a time grid of samples points, from S21dd on 0..fmax."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or len(freq) < 3 or freq.shape != s21.shape:
        raise CheckError("S21 needs matching frequency and value arrays of 3 or more points")
    if freq[0] != 0.0:
        raise CheckError("S21 must start at 0 Hz")
    step = freq[1] - freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise CheckError("S21 must be on a uniform frequency grid")
    if not np.all(np.isfinite(s21)):
        raise CheckError("S21 holds a value that is not finite")
    bins = samples // 2 + 1
    if bins < len(freq):
        raise CheckError("too few time samples for the sweep")

    # Form the far-end spectrum
    # S21dd is twice the far-end voltage over the source voltage, hence the half.
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[:len(freq)] = 0.5 * s21 * pulse_spectrum(freq, **pulse)

    # Zero-pad and invert
    time = np.arange(samples) / (samples * step)
    return time, np.fft.irfft(spectrum, samples) * samples * step


def compare(time, reference, test, level=WINDOW_LEVEL):
    """Peak ratio, peak time shift and rms difference of test against reference."""
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    test = np.asarray(test, dtype=float)
    if not (time.shape == reference.shape == test.shape) or len(time) < 3:
        raise CheckError("waveforms differ in length")

    # Locate both peaks
    peak_index = int(np.argmax(np.abs(reference)))
    test_index = int(np.argmax(np.abs(test)))
    peak = reference[peak_index]
    if peak == 0:
        raise CheckError("reference pulse is zero")

    # Refine peak times by a parabola through three samples
    def peak_time(wave, index):
        index = min(max(index, 1), len(wave) - 2)
        left, middle, right = wave[index - 1:index + 2]
        curvature = left - 2 * middle + right
        offset = 0.0 if curvature == 0 else 0.5 * (left - right) / curvature
        return time[index] + offset * (time[1] - time[0])

    # Take the rms over the span where the reference exceeds the level
    above = np.nonzero(np.abs(reference) > level * abs(peak))[0]
    span = slice(above[0], above[-1] + 1)
    rms = np.sqrt(np.mean((test[span] - reference[span]) ** 2)) / abs(peak)

    return {
        "peak_reference": peak,
        "peak_test": test[test_index],
        "peak_ratio": test[test_index] / peak,
        "time_reference": peak_time(reference, peak_index),
        "time_test": peak_time(test, test_index),
        "peak_shift": peak_time(test, test_index) - peak_time(reference, peak_index),
        "rms": rms,
        "span": (time[span.start], time[span.stop - 1]),
    }


def failures(result):
    found = []
    if abs(result["peak_ratio"] - 1) > PEAK_TOLERANCE:
        found.append(f"peak ratio {result['peak_ratio']:.4f} is off by more than {PEAK_TOLERANCE:.0%}")
    if abs(result["peak_shift"]) > PEAK_TIME_TOLERANCE:
        found.append(f"peak time differs by {result['peak_shift'] * 1e12:.2f} ps")
    if result["rms"] > RMS_TOLERANCE:
        found.append(f"rms difference {result['rms']:.2%} of the peak")
    return found


def read_table(path, columns):
    """Numeric columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CheckError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise CheckError(f"{path} has no column {', '.join(missing)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise CheckError(f"{path} has ragged rows")
    if not np.all(np.isfinite(table)):
        raise CheckError(f"{path} holds a value that is not finite")
    return [table[:, header.index(name)] for name in columns]


def deck_header(title, source_p, source_n):
    return f"""{title}
.param vdd=0.7
.include {CHANNEL}

VSP srcp 0 {source_p}
VSN srcn 0 {source_n}
RSP srcp inp 50
RSN srcn inn 50
XCH inp inn outp outn channel
VDD vdd 0 {{vdd}}
RTP outp vdd 50
RTN outn vdd 50
CTP outp 0 150f
CTN outn 0 150f
"""


def ac_deck():
    deck = deck_header("* Channel S21dd sweep", "dc {vdd} ac 0.5", "dc {vdd} ac 0.5 180")
    fmax = FREQ_STEP * (FREQ_POINTS - 1)
    return deck + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {FREQ_POINTS} 0 {fmax:g}
let s21dd = 2*(v(outp)-v(outn))
let s21_re = real(s21dd)
let s21_im = imag(s21dd)
wrdata s21.txt s21_re s21_im
.endc
.end
"""


def tran_deck():
    half = AMPLITUDE / 2
    corners = [0, START, START + EDGE, START + WIDTH, START + WIDTH + EDGE]

    # Write each side as a PWL about vdd
    def pwl(sign):
        levels = [0, 0, sign * half, sign * half, 0]
        points = " ".join(f"{time:g} {{vdd{level:+g}}}" for time, level in zip(corners, levels))
        return f"pwl({points})"

    deck = deck_header("* Channel pulse transient", pwl(1), pwl(-1))
    return deck + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {TIME_STEP:g} {TRAN_STOP:g} 0 {TIME_STEP:g}
let pulse = v(outp)-v(outn)
wrdata pulse.txt pulse
.endc
.end
"""


# CPU limit of one deck of the passive channel, which takes a few CPU s
NGSPICE_CPU_S = 300


def run_ngspice(ngspice, folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"running {name} in {folder}", flush=True)
    try:
        done = run_simulation([ngspice, "-b", deck.name], NGSPICE_CPU_S, cwd=folder, capture_output=True, text=True)
    except (OSError, CoreError) as error:
        raise CheckError(f"ngspice did not finish: {error}") from None
    log.write_text(done.stdout + done.stderr)

    # Read the log because an aborted run can still exit 0
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if "error" in line.lower() or "aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise CheckError(f"ngspice failed on {name} (see {log}): {bad[:3]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the channel pulse with the FFT of its S21dd.")
    parser.add_argument("folder", nargs="?", default=str(DEFAULT_RUN), help="run folder")
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        ngspice = shutil.which(args.ngspice)
        if ngspice is None:
            raise CheckError(f"{args.ngspice} not found")
        if not CHANNEL.is_file():
            raise CheckError(f"{CHANNEL} is missing")
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # Simulate both views
        run_ngspice(ngspice, folder, "ac", ac_deck())
        run_ngspice(ngspice, folder, "tran", tran_deck())

        # Build the FFT pulse on a 0.5 ps grid
        freq, real, imag = read_table(folder / "s21.txt", ["frequency", "s21_re", "s21_im"])
        s21 = real + 1j * imag
        samples = int(round(1 / (FREQ_STEP * TIME_STEP)))
        time, from_fft = pulse_from_s21(freq, s21, samples)

        # Resample the transient on the same grid
        tran_time, tran_pulse = read_table(folder / "pulse.txt", ["time", "pulse"])
        keep = time <= tran_time[-1]
        from_tran = np.interp(time[keep], tran_time, tran_pulse)
        result = compare(time[keep], from_fft[keep], from_tran)
        np.savetxt(folder / "pulses.txt", np.column_stack([time[keep], from_fft[keep], from_tran]),
                   header="time from_fft from_tran", comments="")
    except CheckError as error:
        print(f"channel check FAILED: {error}")
        return 2

    # Report
    loss = -20 * np.log10(np.abs(np.interp(12.5e9, freq, np.abs(s21))))
    print(f"loss_receiver_db = {loss:.3f}")
    print(f"peak_fft_mv = {result['peak_reference'] * 1e3:.3f}")
    print(f"peak_tran_mv = {result['peak_test'] * 1e3:.3f}")
    print(f"peak_ratio = {result['peak_ratio']:.5f}")
    print(f"peak_time_fft_ns = {result['time_reference'] * 1e9:.5f}")
    print(f"peak_time_tran_ns = {result['time_test'] * 1e9:.5f}")
    print(f"peak_shift_ps = {result['peak_shift'] * 1e12:.3f}")
    print(f"rms_difference_pct = {result['rms'] * 100:.3f}")
    print(f"window_ns = {result['span'][0] * 1e9:.3f} to {result['span'][1] * 1e9:.3f}")

    found = failures(result)
    for item in found:
        print(f"channel check FAILED: {item}")
    if not found:
        print("channel check passed")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
