"""Lane bench measurements on synthetic waveforms"""

import numpy as np
import pytest

from benches import lane
from benches.prbs import prbs7_bits

VDD = 0.7
STEP = 1e-12
STOP = lane.STOP_S
FIRST_EDGE = 0.5e-9
LAUNCH = 150e-12
EDGE = 10e-12
LATENCY = 3.3e-9
SWING = 0.05


def ramp_wave(t, times, levels, edge):
    # Build a waveform that moves linearly to each new level over one edge time
    wave = np.full_like(t, levels[0], dtype=float)
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before == after:
            continue
        share = np.clip((t - time) / edge, 0, 1)
        wave += (after - before) * share
    return wave


def synthetic(sent_override=None, invert=False, current=(1e-3, 0.5e-3)):
    t = np.arange(0, STOP + STEP / 2, STEP)
    edges = FIRST_EDGE + np.arange(int((STOP - FIRST_EDGE) / lane.WORD_PERIOD) + 1) * lane.WORD_PERIOD
    words = len(edges) + 1
    stream = prbs7_bits(words * lane.WORD_BITS, 0x7F)
    waves = {}

    # Word clock, high for the first half of each word period
    times, levels = [0.0], [0.0]
    for edge in edges:
        times += [edge - EDGE / 2, edge + lane.WORD_PERIOD / 2 - EDGE / 2]
        levels += [VDD, 0.0]
    waves["v(wck)"] = ramp_wave(t, times[1:], levels, EDGE)

    # Word k is launched after edge k and captured at edge k + 1
    for bit in range(lane.WORD_BITS):
        values = [0.0] + [VDD * stream[k * lane.WORD_BITS + bit] for k in range(len(edges))]
        launches = [edge + LAUNCH - EDGE / 2 for edge in edges]
        waves[f"v(d{bit})"] = ramp_wave(t, launches, values, EDGE)

    # Far end carries the captured stream, one word behind its capture edge
    serial = stream if sent_override is None else sent_override
    start = edges[1] + LATENCY
    count = int((STOP - start) / lane.UI)
    symbols = [0.0] + [SWING * (1 if serial[n] else -1) * (-1 if invert else 1) for n in range(count)]
    boundaries = [start + n * lane.UI - EDGE / 2 for n in range(count)]
    differential = ramp_wave(t, boundaries, symbols, EDGE)
    waves["v(rxp)"] = VDD - 0.1 + differential / 2
    waves["v(rxn)"] = VDD - 0.1 - differential / 2

    waves["i(vdd)"] = np.full_like(t, -current[0])
    waves["i(vrx)"] = np.full_like(t, -current[1])
    return t, waves, stream


def test_clean_lane_has_no_errors_and_the_known_eye():
    print("lane: clean synthetic lane")
    t, waves, _ = synthetic()
    figures, _, _ = lane.measure_lane(t, waves, VDD)
    assert figures["errors"] == 0
    assert figures["bits"] == lane.COMPARED_BITS
    assert figures["eye_height_mv"] == pytest.approx(2 * SWING * 1e3, rel=0.01)
    assert 0.7 <= figures["eye_width_ui"] <= 1.0


def test_energy_counts_both_supplies():
    print("lane: energy of known supply currents")
    t, waves, _ = synthetic(current=(2e-3, 0.5e-3))
    figures, _, _ = lane.measure_lane(t, waves, VDD)
    expected = VDD * 2.5e-3 * lane.UI * 1e12
    assert figures["energy_pj"] == pytest.approx(expected, rel=1e-3, abs=0)


def test_rank0_margins_follow_the_launch():
    print("lane: rank 0 margins")
    t, waves, _ = synthetic()
    figures, _, _ = lane.measure_lane(t, waves, VDD)
    assert figures["rank0_hold_ps"] == pytest.approx(LAUNCH * 1e12, abs=1.0)
    assert figures["rank0_setup_ps"] == pytest.approx((lane.WORD_PERIOD - LAUNCH) * 1e12, abs=1.0)


def test_flipped_bits_are_counted():
    print("lane: injected errors")
    _, _, stream = synthetic()
    damaged = stream.copy()
    for n in (100, 133):
        damaged[n] ^= 1
    t, waves, _ = synthetic(sent_override=damaged)
    figures, _, _ = lane.measure_lane(t, waves, VDD)
    assert figures["errors"] == 2
    assert figures["eye_height_mv"] <= 0


def test_inverted_far_end_fails():
    print("lane: inverted far end")
    t, waves, _ = synthetic(invert=True)
    with pytest.raises(lane.LaneError, match="inverted"):
        lane.measure_lane(t, waves, VDD)


def test_stopped_word_clock_fails():
    print("lane: word clock that never runs")
    t, waves, _ = synthetic()
    waves["v(wck)"] = np.zeros_like(t)
    with pytest.raises(lane.LaneError, match="WCK"):
        lane.measure_lane(t, waves, VDD)


def test_missing_vector_fails():
    print("lane: missing vector")
    t, waves, _ = synthetic()
    del waves["v(d7)"]
    with pytest.raises(KeyError):
        lane.measure_lane(t, waves, VDD)


def test_deck_refuses_too_many_units():
    print("lane: tap codes over 32 units")
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    with pytest.raises(lane.LaneError, match="32 units"):
        lane.lane_deck(corner, {"pre": 7, "main": 20, "post": 8})
