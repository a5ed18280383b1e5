"""Lane measurement tests"""

import importlib.util
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import (align_bits, crossing_times, energy_per_bit, eye_metrics,  # noqa: E402
                           phase_eye, prbs_violations, read_wrdata, resample, sample_phases, setup_hold,
                           supply_drift, word_latency)

UI = 40e-12


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def nrz(bits, levels, edge, jitter=None, points=40, seed=1):
    """NRZ waveform on a random time grid, with raised-cosine edges centred on the UI boundaries."""
    rng = np.random.default_rng(seed)
    count = len(bits)
    t = np.sort(rng.uniform(0.0, count * UI, count * points))
    t = np.concatenate(([0.0], t, [count * UI]))
    v = np.full_like(t, levels[0])
    for k in range(1, count):
        boundary = k * UI + (0.0 if jitter is None else jitter[k])
        step = levels[k] - levels[k - 1]
        x = np.clip((t - boundary) / edge + 0.5, 0.0, 1.0)
        v += step * (1 - np.cos(np.pi * x)) / 2
    return t, v


def write_wrdata(path, header, rows):
    """Write the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in header)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# wrdata reader

def test_read_wrdata_columns(tmp_path):
    print("reading a three-column wrdata file")
    rows = [(0.0, 0.1, -1e-3), (1e-12, 0.2, -2e-3), (3e-12, 0.4, -3e-3)]
    path = write_wrdata(tmp_path / "ok.txt", ["time", "v(rxp,rxn)", "i(vdd)"], rows)
    time, vectors = read_wrdata(path, ["i(vdd)", "V(RXP,RXN)"])
    assert time.tolist() == [0.0, 1e-12, 3e-12]
    assert vectors["V(RXP,RXN)"].tolist() == [0.1, 0.2, 0.4]
    assert vectors["i(vdd)"].tolist() == [-1e-3, -2e-3, -3e-3]


@pytest.mark.parametrize("case, header, rows, match", [
    ("name", ["time", "v(a)"], [(0, 1), (1, 2)], "no vector 'v\\(b\\)'"),
    ("short", ["time", "v(b)"], [(0, 1), (1,)], "line 3 has 1 columns"),
    ("text", ["time", "v(b)"], [(0, 1), (1, "x")], "line 3 is not numeric"),
    ("order", ["time", "v(b)"], [(0, 1), (2, 2), (1, 3)], "does not increase"),
    ("repeat", ["time", "v(b)"], [(0, 1), (1, 2), (1, 3)], "does not increase"),
    ("headless", None, [(0, 1), (1, 2), (2, 3)], "no header"),
    ("nan", ["time", "v(b)"], [(0, 1), (1, "nan")], "not finite"),
    ("one row", ["time", "v(b)"], [(0, 1)], "at least two"),
])
def test_read_wrdata_garbled(tmp_path, case, header, rows, match):
    print(f"reading a garbled file ({case})")
    lines = [] if header is None else [" ".join(header)]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=match):
        read_wrdata(path, ["v(b)"])


def test_read_wrdata_missing_file(tmp_path):
    print("reading a file that is not there")
    with pytest.raises(ValueError, match="no wrdata file"):
        read_wrdata(tmp_path / "absent.txt", ["v(b)"])


# Resampling and phase sampling

def test_resample_linear():
    print("resampling a ramp onto a uniform grid")
    t = np.array([0.0, 1e-12, 5e-12, 6e-12, 10e-12])
    v = 3.0 * t / 1e-12 - 2.0
    grid = np.linspace(0, 10e-12, 11)
    assert np.allclose(resample(t, v, grid), 3.0 * grid / 1e-12 - 2.0, rtol=0, atol=1e-12)
    with pytest.raises(ValueError, match="leaves the waveform"):
        resample(t, v, [11e-12])


def test_sample_phases_rows_are_uis():
    print("sampling a ramp at 4 phases per UI")
    t = np.linspace(0, 20 * UI, 801)
    v = t / UI
    samples = sample_phases(t, v, UI, 2.5 * UI, count=5, phases=4)
    assert samples.shape == (5, 4)
    assert samples[0].tolist() == pytest.approx([2.5, 2.75, 3.0, 3.25])
    assert samples[:, 0].tolist() == pytest.approx([2.5, 3.5, 4.5, 5.5, 6.5])
    with pytest.raises(ValueError, match="leaves the waveform"):
        sample_phases(t, v, UI, 18 * UI, count=5, phases=4)


# Bit alignment

def test_align_finds_lag_and_errors():
    print("aligning a random pattern with three injected errors")
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 400)
    received = sent[93:93 + 200].copy()
    received[[5, 77, 150]] ^= 1
    result = align_bits(sent, received, min_bits=127)
    assert (result.lag, result.errors, result.bits, result.inverted) == (93, 3, 200, False)


def test_align_periodic_prbs7_takes_first_lag():
    print("aligning PRBS7 sent over three periods")
    sent = prbs7(381)
    received = sent[200:200 + 150].copy()
    received[[0, 149]] ^= 1
    result = align_bits(sent, received)
    assert (result.lag, result.errors, result.bits, result.inverted) == (200 - 127, 2, 150, False)


def test_align_flags_inverted_polarity():
    print("aligning inverted PRBS7")
    sent = prbs7(300)
    received = 1 - sent[40:40 + 127]
    received[10] ^= 1
    result = align_bits(sent, received)
    assert result.inverted
    assert (result.lag, result.errors) == (40, 1)


def test_align_refuses_bad_input():
    print("aligning too few and non-binary bits")
    sent = prbs7(300)
    with pytest.raises(ValueError, match="at least 127"):
        align_bits(sent, sent[:126])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        align_bits(sent, np.full(127, 2))
    with pytest.raises(ValueError, match="cannot cover"):
        align_bits(sent[:130], prbs7(140))
    with pytest.raises(ValueError, match="never change"):
        align_bits(np.ones(200, dtype=int), sent[:127])


# Eye

def test_eye_height_of_known_nrz():
    print("measuring the eye of NRZ with per-bit offsets")
    amplitude = 0.1
    bits = prbs7(254)
    offsets = 0.02 * np.sin(np.arange(254) * 0.7)
    levels = (2 * bits - 1) * amplitude + offsets
    inner = levels[1:-1]
    expected = inner[bits[1:-1] == 1].min() - inner[bits[1:-1] == 0].max()
    t, v = nrz(bits, levels, edge=0.4 * UI)
    samples = sample_phases(t, v, UI, 0.0, count=254, phases=32)
    eye = eye_metrics(samples, bits[1:-1])
    assert eye.height == pytest.approx(expected, rel=0.01)
    assert 0.2 <= eye.phase / 32 <= 0.8
    assert eye.heights[0] < eye.height


@pytest.mark.parametrize("t_first, shift", [(0.0, 0), (0.5 * UI, 0), (0.5 * UI, 1)])
def test_eye_width_wraps_across_boundary(t_first, shift):
    print(f"measuring a jittered eye sampled from {t_first / UI - shift:+.1f} UI into each bit")
    bits = prbs7(254)
    jitter = np.where(np.arange(254) % 2 == 0, 5e-12, -5e-12)
    t, v = nrz(bits, (2 * bits - 1) * 0.1, edge=10e-12, jitter=jitter, points=80)
    samples = sample_phases(t, v, UI, t_first, count=250, phases=70)
    eye = eye_metrics(samples, bits[shift + 1:shift + 249])
    assert eye.height == pytest.approx(0.2, rel=0.01)

    # Edges cross zero 5 ps either side of each boundary, so the eye is open from 5 ps
    # to 35 ps into the bit: 0.75 UI between interpolated edges, phases 9 to 61 of 70
    assert eye.width_ui == pytest.approx(0.75, abs=0.005)
    offset = round(t_first / UI * 70) - 70 * shift
    assert (eye.first_open + offset, eye.last_open + offset) == (9, 61)
    assert eye.left_edge + offset / 70 == pytest.approx(5 / 40, abs=0.005)


def test_eye_width_is_interpolated_between_phases():
    print("measuring an eye whose edges fall between phases")
    bits = prbs7(200)
    t, v = nrz(bits, (2 * bits - 1) * 0.1, edge=10e-12, points=200)

    # Shift the grid by a third of a phase so that no phase lands on an edge's crossing
    samples = sample_phases(t, v, UI, 0.0 + UI / 40 / 3, count=198, phases=40)
    eye = eye_metrics(samples, bits[1:197])
    assert eye.width_ui == pytest.approx(1.0, abs=0.005)
    t, v = nrz(bits, (2 * bits - 1) * 0.1, edge=10e-12,
               jitter=np.where(np.arange(200) % 2 == 0, 3.4e-12, -3.4e-12), points=200)
    samples = sample_phases(t, v, UI, UI / 40 / 3, count=198, phases=40)
    eye = eye_metrics(samples, bits[1:197])
    assert eye.width_ui == pytest.approx(1 - 2 * 3.4 / 40, abs=0.005)
    assert eye.width_ui != pytest.approx(round(eye.width_ui * 40) / 40, abs=0.001)


def test_peaked_eye_centred_near_the_end_of_the_grid():
    print("aligning a peaked eye whose centre sits at phase 34 of 40")
    amplitude = 0.05
    bits = prbs7(300)
    centre = 34 / 40

    # Sum raised-cosine pulses two UIs wide, which cross no ISI at their centres
    t = np.linspace(0, 300 * UI, 300 * 200 + 1)
    v = np.zeros_like(t)
    for n, bit in enumerate(bits):
        offset = (t - (n + centre) * UI) / UI
        inside = np.abs(offset) < 1
        v[inside] += (2 * bit - 1) * amplitude * np.cos(np.pi * offset[inside] / 2) ** 2
    samples = sample_phases(t, v, UI, 10 * UI, count=162, phases=40)
    found = phase_eye(samples, bits)
    assert found.eye.phase == 34
    assert found.eye.height == pytest.approx(2 * amplitude, rel=1e-3)
    assert found.lag == 11 and found.errors == 0 and found.bits == 160

    # The inner height falls as cos(pi x) away from the centre, so it closes half a UI either side
    assert found.eye.heights[24] == pytest.approx(2 * amplitude * np.cos(np.pi / 4), rel=1e-3)
    assert found.eye.width_ui == pytest.approx(1.0, abs=0.005)
    assert (found.eye.left_edge + found.eye.right_edge) / 2 == pytest.approx(centre, abs=0.005)
    assert len(set(found.lags)) == 2


def test_phase_alignment_counts_errors_at_the_decision_phase():
    print("aligning an eye with two flipped bits")
    bits = prbs7(300)
    t, v = nrz(bits, (2 * bits - 1) * 0.1, edge=10e-12, points=40)
    sent = bits.copy()
    sent[60] ^= 1
    sent[71] ^= 1
    found = phase_eye(sample_phases(t, v, UI, 30 * UI, count=162, phases=20), sent)
    assert found.errors == 2 and found.lag == 31
    assert found.eye.height < 0


@pytest.mark.parametrize("best", [0, 7])
def test_eye_best_phase_at_either_end(best):
    print(f"picking the best phase at phase {best} of 8")
    bits = prbs7(129)
    opening = np.array([0.04, 0.03, 0.02, -0.01, -0.01, 0.01, 0.02, 0.03])
    if best == 7:
        opening = opening[::-1]
    samples = np.where(bits[:, None] == 1, opening / 2, -opening / 2)
    eye = eye_metrics(samples, bits[1:-1])
    assert eye.phase == best
    assert eye.height == pytest.approx(0.04)

    # Neighbouring rows carry other bits, so the eye ends near the UI boundary
    assert 2.5 / 8 < eye.width_ui < 3.5 / 8


def test_eye_refuses_one_sided_bits():
    print("measuring an eye with no zeros")
    with pytest.raises(ValueError, match="both ones and zeros"):
        eye_metrics(np.ones((132, 4)), np.ones(130, dtype=int))
    with pytest.raises(ValueError, match="guard row"):
        eye_metrics(np.ones((130, 4)), prbs7(127))


# Energy

def test_energy_of_constant_current():
    print("integrating a constant 8 mA")
    t = np.array([0.0, 3e-12, 10e-12, 400e-12, 5e-9, 6e-9])
    current = np.full_like(t, 8e-3)
    energy = energy_per_bit(t, current, 0.7, 1e-9, 5.04e-9, 101)
    assert energy == pytest.approx(0.7 * 8e-3 * 4.04e-9 / 101, rel=1e-12, abs=0)


def test_energy_of_ramp_inside_window():
    print("integrating a ramp over a window that splits samples")
    t = np.linspace(0, 10e-9, 11)
    current = 1e-3 + 1e6 * t
    energy = energy_per_bit(t, current, 0.7, 2.5e-9, 7.5e-9, 125)
    charge = 1e-3 * 5e-9 + 1e6 * (7.5e-9 ** 2 - 2.5e-9 ** 2) / 2
    assert energy == pytest.approx(0.7 * charge / 125, rel=1e-12, abs=0)


def test_energy_refuses_bad_window_and_sign():
    print("integrating outside the data, over no bits and with i(V) unnegated")
    t = np.linspace(0, 10e-9, 11)
    current = np.full_like(t, 8e-3)
    with pytest.raises(ValueError, match="not inside the data"):
        energy_per_bit(t, current, 0.7, 5e-9, 11e-9, 100)
    with pytest.raises(ValueError, match="bits must be positive"):
        energy_per_bit(t, current, 0.7, 1e-9, 2e-9, 0)
    with pytest.raises(ValueError, match="-i\\(V\\)"):
        energy_per_bit(t, -current, 0.7, 1e-9, 2e-9, 100)


# Crossings and timing

def test_crossings_of_triangle():
    print("finding crossings of a triangle wave")
    t = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    v = np.array([-1.0, 1.0, -1.0, 3.0, -1.0])
    assert crossing_times(t, v, 0.0, "rising").tolist() == pytest.approx([5.0, 22.5])
    assert crossing_times(t, v, 0.0, "falling").tolist() == pytest.approx([15.0, 37.5])
    assert crossing_times(t, v, 0.0).tolist() == pytest.approx([5.0, 15.0, 22.5, 37.5])
    assert crossing_times(t, v, 2.0, "rising").tolist() == pytest.approx([27.5])


def test_crossings_through_a_sample_on_the_level():
    print("finding a crossing that lands on a sample")
    t = np.arange(6.0)
    v = np.array([-1.0, 0.0, 0.0, 1.0, 0.0, 1.0])
    assert crossing_times(t, v, 0.0, "rising").tolist() == [2.0]
    assert crossing_times(t, v, 0.0, "falling").tolist() == []
    with pytest.raises(ValueError, match="direction"):
        crossing_times(t, v, 0.0, "up")


@pytest.mark.parametrize("worst_first", [True, False])
def test_setup_hold_picks_worst(worst_first):
    print(f"measuring setup and hold with the worst edge {'first' if worst_first else 'last'}")
    clock = [100.0, 200.0, 300.0]
    if worst_first:
        data = [80.0, 110.0, 170.0, 225.0, 260.0, 330.0]
        expected = (20.0, 10.0, 100.0, 100.0, 3)
    else:
        data = [60.0, 130.0, 175.0, 220.0, 285.0, 308.0]
        expected = (15.0, 8.0, 300.0, 300.0, 3)
    margins = setup_hold(clock, data)
    assert (margins.setup, margins.hold, margins.setup_edge, margins.hold_edge, margins.edges) == expected


def test_setup_hold_skips_edges_without_both_sides():
    print("measuring setup and hold where the outer edges see data on one side")
    margins = setup_hold([50.0, 100.0, 200.0, 300.0], [60.0, 130.0, 170.0, 250.0])
    assert (margins.setup, margins.hold, margins.edges) == (30.0, 30.0, 2)
    with pytest.raises(ValueError, match="both before and after"):
        setup_hold([100.0, 200.0], [300.0, 310.0])
    with pytest.raises(ValueError, match="sorted"):
        setup_hold([100.0, 200.0], [150.0, 90.0])


# Eye plot

def test_plot_eye_writes_small_png(tmp_path):
    print("plotting an eye from a wrdata file")
    spec = importlib.util.spec_from_file_location("plot_eye", ROOT / "benches" / "plot_eye.py")
    plot_eye = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot_eye)

    bits = prbs7(160)
    t, v = nrz(bits, (2 * bits - 1) * 0.05, edge=0.5 * UI, points=20)
    source = write_wrdata(tmp_path / "far.txt", ["time", "v(rxp,rxn)"], zip(t, v))
    image = tmp_path / "eye.png"
    assert plot_eye.main([str(source), "v(rxp,rxn)", "--ui", str(UI), "--start", str(UI),
                          "--run", "synthetic NRZ", "--output", str(image)]) == 0
    data = image.read_bytes()
    width, height = struct.unpack(">II", data[16:24])
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert (width, height) == (600, 400)
    assert len(data) < 80_000


# Supply settling and the PRBS7 recurrence

def test_supply_drift_of_a_ramp():
    print("measuring the quarter means of a ramping current")
    t = np.linspace(0, 10e-9, 10001)
    current = 1e-3 * (1 + 0.1 * t / 10e-9)
    drift = supply_drift(t, current, 2e-9, 6e-9)
    assert drift.first == pytest.approx(1e-3 * (1 + 0.1 * 2.5 / 10), rel=1e-6)
    assert drift.last == pytest.approx(1e-3 * (1 + 0.1 * 5.5 / 10), rel=1e-6)
    assert drift.fraction == pytest.approx(0.03 / 1.025, rel=1e-6)
    falling = supply_drift(t, current[::-1], 2e-9, 6e-9)
    assert falling.fraction == pytest.approx(abs(falling.last - falling.first) / falling.first)
    assert falling.last < falling.first


def test_supply_drift_refuses_bad_input():
    print("measuring the drift of a window outside the data and of a negated current")
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError, match="not inside"):
        supply_drift(t, np.ones_like(t), 5e-9, 12e-9)
    with pytest.raises(ValueError, match="current drawn"):
        supply_drift(t, -np.ones_like(t), 1e-9, 5e-9)


def test_prbs_violations_find_a_flipped_bit():
    print("checking the PRBS7 recurrence")
    bits = prbs7(300)
    assert prbs_violations(bits).size == 0
    bits[150] ^= 1
    assert prbs_violations(bits)[0] == 150
    with pytest.raises(ValueError):
        prbs_violations(bits[:5])


# latency from the word's launch to the pad

WORD_BITS = 32
WORD_PERIOD = WORD_BITS * UI


def launched_words(words, launch, latency_ui, invert=False):
    """Clock edges, data edges and a pad waveform whose bits trail each word's launch by latency_ui."""
    bits = prbs7(words * WORD_BITS)
    clock = 0.1e-9 + np.arange(words + 1) * WORD_PERIOD
    data = []
    previous = np.zeros(WORD_BITS, dtype=np.int8)
    for k in range(words):
        word = bits[k * WORD_BITS:(k + 1) * WORD_BITS]
        changed = np.flatnonzero(word != previous)
        data += [clock[k] + launch] * changed.size
        previous = word
    pad_bits = np.concatenate((np.zeros(64, dtype=np.int8), bits, np.zeros(8, dtype=np.int8)))
    offset = clock[0] + launch + latency_ui * UI - 64 * UI
    levels = np.where(pad_bits == 1, -0.1 if invert else 0.1, 0.1 if invert else -0.1)
    t, v = nrz(pad_bits, levels, 12e-12, points=8)
    return clock, np.array(data), bits, t + offset, v


def test_latency_of_a_known_delay():
    print("latency: the pad trails each word's launch by 37.3 UI")
    clock, data, bits, t, v = launched_words(8, 300e-12, 37.3)
    assert word_latency(clock, data, bits, t, v, UI) / UI == pytest.approx(37.3, abs=0.01)


def test_latency_follows_the_launch_and_takes_edges_in_any_order():
    print("latency: a later launch shortens it by as much, and shuffled or missing data edges change nothing")
    clock, data, bits, t, v = launched_words(8, 300e-12, 37.3)
    base = word_latency(clock, data, bits, t, v, UI)
    later = word_latency(clock, data + 100e-12, bits, t, v, UI)
    assert base - later == pytest.approx(100e-12, abs=0.2e-12)
    shuffled = np.random.default_rng(3).permutation(data)
    assert word_latency(clock, shuffled, bits, t, v, UI) == pytest.approx(base, abs=1e-15)

    # A word equal to the one before has no data edge and takes the others' launch delay
    quiet = data[(data < clock[3]) | (data > clock[4])]
    assert word_latency(clock, quiet, bits, t, v, UI) == pytest.approx(base, abs=1e-15)


def test_latency_refuses_an_inverted_pad_and_bad_input():
    print("latency: an inverted pad, no data edge and bits that do not fill the words all fail")
    clock, data, bits, t, v = launched_words(8, 300e-12, 37.3, invert=True)
    with pytest.raises(ValueError, match="does not carry the bits"):
        word_latency(clock, data, bits, t, v, UI)
    clock, data, bits, t, v = launched_words(8, 300e-12, 37.3)
    with pytest.raises(ValueError, match="no data edge"):
        word_latency(clock, data[data > clock[-1]], bits, t, v, UI)
    with pytest.raises(ValueError, match="do not split"):
        word_latency(clock, data, bits[:-1], t, v, UI)
    with pytest.raises(ValueError, match="does not cross"):
        word_latency(clock, data, bits, t, np.full_like(v, 0.1), UI)
