# Channel check tests

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("channel_check", ROOT / "benches" / "channel_check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)

# Fine grid for the known answers
STEP = 50e6
FREQ = np.arange(20001) * STEP
SAMPLES = 40000
DT = 1 / (SAMPLES * STEP)


def one_pole_pulse(time, pole):
    """Far-end pulse of the trapezoid through 1/(1 + jf/pole), from four ramp responses."""
    tau = 1 / (2 * np.pi * pole)

    def ramp(t):
        t = np.clip(t, 0, None)
        return t - tau * (1 - np.exp(-t / tau))

    start, edge, width = check.START, check.EDGE, check.WIDTH
    slope = 0.5 * check.AMPLITUDE / edge
    return slope * (ramp(time - start) - ramp(time - start - edge)
                    - ramp(time - start - width) + ramp(time - start - width - edge))


def delay_pulse(delay):
    time, pulse = check.pulse_from_s21(FREQ, np.exp(-2j * np.pi * FREQ * delay), SAMPLES)
    return time, pulse, 0.5 * check.pulse_wave(time - delay)


def test_delay_gives_half_the_source_pulse_shifted():
    time, pulse, expected = delay_pulse(1e-9)
    error = np.max(np.abs(pulse - expected)) / np.max(expected)
    print(f"ideal delay: peak {pulse.max() * 1e3:.3f} mV, worst error {error:.3%}")
    assert pulse.max() == pytest.approx(0.5 * check.AMPLITUDE, rel=0.01)

    # Allow 3 % for ringing at the trapezoid corners, because the band stops at 1 THz.
    # A pulse one sample off is 12 % away.
    assert error < 0.03

    # Locate the rising 50 % crossing to a tenth of a sample
    rising = np.nonzero(pulse > 0.25 * check.AMPLITUDE)[0][0]
    crossing = np.interp(0.25 * check.AMPLITUDE, pulse[rising - 1:rising + 1], time[rising - 1:rising + 1])
    assert crossing == pytest.approx(1e-9 + check.START + check.EDGE / 2, abs=0.1 * DT)


def test_one_pole_matches_analytic_pulse():
    pole = 10e9
    time, pulse = check.pulse_from_s21(FREQ, 1 / (1 + 1j * FREQ / pole), SAMPLES)
    expected = one_pole_pulse(time, pole)
    error = np.max(np.abs(pulse - expected)) / np.max(expected)
    print(f"one pole: peak {pulse.max() * 1e3:.3f} mV against {expected.max() * 1e3:.3f} mV, worst error {error:.3%}")
    assert error < 0.005
    assert check.failures(check.compare(time, expected, pulse)) == []


@pytest.mark.parametrize("name, change", [
    ("factor of 2", lambda wave: 2 * wave),
    ("half", lambda wave: 0.5 * wave),
    ("swapped sign", lambda wave: -wave),
    ("one sample late", lambda wave: np.roll(wave, 1)),
    ("one sample early", lambda wave: np.roll(wave, -1)),
])
def test_compare_flags_a_wrong_pulse(name, change):
    time = np.arange(SAMPLES) * DT
    reference = one_pole_pulse(time, 10e9)
    found = check.failures(check.compare(time, reference, change(reference)))
    print(f"{name}: {found}")
    assert found


def test_compare_flags_a_peak_error_in_both_orders():
    time = np.arange(SAMPLES) * DT
    small = one_pole_pulse(time, 10e9)
    large = 1.03 * small
    forward = check.compare(time, small, large)
    backward = check.compare(time, large, small)
    assert forward["peak_ratio"] == pytest.approx(1.03)
    assert backward["peak_ratio"] == pytest.approx(1 / 1.03)
    assert check.failures(forward) and check.failures(backward)


def test_compare_passes_a_copy():
    time = np.arange(SAMPLES) * DT
    reference = one_pole_pulse(time, 10e9)
    result = check.compare(time, reference, reference.copy())
    assert result["peak_shift"] == 0 and result["rms"] == 0
    assert check.failures(result) == []


@pytest.mark.parametrize("freq, s21", [
    (FREQ[1:], np.ones(len(FREQ) - 1)),
    (np.append(FREQ[:-1], FREQ[-1] + STEP), np.ones(len(FREQ))),
    (FREQ, np.append(np.ones(len(FREQ) - 1), np.nan)),
    (FREQ, np.ones(len(FREQ) - 1)),
    (FREQ[:2], np.ones(2)),
])
def test_pulse_from_s21_rejects_a_bad_sweep(freq, s21):
    with pytest.raises(check.CheckError):
        check.pulse_from_s21(freq, s21, SAMPLES)


@pytest.mark.parametrize("name, text", [
    ("empty", ""),
    ("header only", "time pulse\n"),
    ("text in a column", "time pulse\n0 1\n1e-12 abc\n"),
    ("empty column", "time pulse\n0 1\n1e-12\n"),
    ("no pulse column", "time other\n0 1\n1e-12 2\n"),
    ("not finite", "time pulse\n0 1\n1e-12 nan\n"),
])
def test_read_table_rejects_a_garbled_file(tmp_path, name, text):
    path = tmp_path / "pulse.txt"
    path.write_text(text)
    with pytest.raises(check.CheckError):
        check.read_table(path, ["time", "pulse"])


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(check.CheckError):
        check.read_table(tmp_path / "absent.txt", ["time", "pulse"])


def test_check_fails_without_ngspice(tmp_path):
    assert check.main([str(tmp_path), "--ngspice", str(tmp_path / "no-ngspice")]) != 0


def test_check_fails_on_a_broken_channel(tmp_path, monkeypatch):
    broken = tmp_path / "channel.sp"
    broken.write_text(".subckt channel INP INN OUTP OUTN\nR1 INP OUTP\n.ends\n")
    monkeypatch.setattr(check, "CHANNEL", broken)
    assert check.main([str(tmp_path / "run")]) != 0


def test_real_channel_passes(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for the channel check"
    assert check.main([str(tmp_path)]) == 0
    assert (tmp_path / "pulses.txt").is_file()
