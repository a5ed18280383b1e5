"""Tests of the duty bench's clock, loads, driver setting and votes"""

import math

import numpy as np
import pytest

from benches import duty
from benches import duty_measure as dm
from benches.level_wires import farads

MV = 1e-3
PS = 1e-12


def clock_edges(high_change, inverted=False):
    line = duty.clock_source("Bck", "ck", 1.0, inverted, high_change)
    expression = line.split("V=", 1)[1].replace("floor", "math.floor")
    times = np.arange(0.0, 330 * PS, 0.01 * PS)
    level = np.array([eval(expression, {"math": math, "min": min, "max": max, "time": t}) for t in times])
    rises = times[1:][(level[:-1] < 0.5) & (level[1:] >= 0.5)]
    falls = times[1:][(level[:-1] >= 0.5) & (level[1:] < 0.5)]
    return rises, falls


# Pad clock

@pytest.mark.parametrize("change", [0.0, 4 * PS, -4 * PS])
def test_clock_high_time_moves_the_fall_alone(change):
    rises, falls = clock_edges(change)
    print(f"clock: high {change / PS:+.0f} ps gives rises at {rises[:2] / PS} ps and falls at {falls[:2] / PS} ps")
    assert rises[0] == pytest.approx(duty.CLOCK_DELAY + duty.EDGE / 2, abs=0.02 * PS)
    assert np.diff(rises) == pytest.approx(duty.CK_PERIOD, abs=0.02 * PS)
    assert falls[0] - rises[0] == pytest.approx(40 * PS + change, abs=0.02 * PS)


def test_inverted_clock_is_low_for_the_same_time():
    rises, falls = clock_edges(4 * PS, inverted=True)
    print(f"clock: inverted, high 4 ps longer: low from {falls[0] / PS:.2f} to {rises[0] / PS:.2f} ps")
    assert rises[0] - falls[0] == pytest.approx(44 * PS, abs=0.02 * PS)


def test_clock_edges_keep_their_slope():
    line = duty.clock_source("Bck", "ck", 1.0, False, -4 * PS)
    expression = line.split("V=", 1)[1].replace("floor", "math.floor")
    level = [eval(expression, {"math": math, "min": min, "max": max, "time": t})
             for t in (duty.CLOCK_DELAY + 0.2 * duty.EDGE, duty.CLOCK_DELAY + 0.8 * duty.EDGE)]
    print(f"clock: 20 and 80 % of the rise at {level}")
    assert level == pytest.approx([0.2, 0.8])


def test_clock_refuses_a_change_with_no_flat_top():
    with pytest.raises(duty.BenchError):
        duty.clock_source("Bck", "ck", 1.0, False, 30 * PS)


# Loads from the levels

def load_of(lines, name):
    line = next(line for line in lines if line.split()[:1] == [name])
    return line.split(None, 3)[3].strip("{}")


def test_bench_loads_come_from_the_levels():
    top = duty.bench_top(0.7)
    wanted = {"cwck": (41e-15, 47e-15), "cspine_ck": (4e-15, 8e-15), "cstage1": (2e-15, 3e-15),
              "cline_e": (2e-15, 4e-15), "cline_dy": (4e-15, 8e-15), "cload_up": (6e-15, 10e-15),
              "ctap_main": (2e-15, 4e-15)}
    for name, (single, double) in wanted.items():
        expression = load_of(top, name)
        print(f"loads: {name} = {expression}")
        assert farads(expression, 1) == pytest.approx(single)
        assert farads(expression, 2) == pytest.approx(double)


# Driver setting

def test_tap_sources_set_the_stated_setting():
    lines = duty.tap_sources(0.7)
    levels = {line.split()[1]: float(line.split()[3]) for line in lines}
    print("taps:", levels)
    assert [levels[f"precode{bit}"] for bit in range(3)] == [0, 0.7, 0]
    assert [levels[f"maincode{bit}"] for bit in range(5)] == [0.7, 0, 0.7, 0, 0.7]
    assert [levels[f"postcode{bit}"] for bit in range(4)] == [0.7, 0, 0, 0.7]


def test_tap_sources_refuse_a_setting_that_does_not_fit():
    for setting in ({"pre": 8, "main": 21, "post": 9}, {"pre": 2, "main": 32, "post": 9},
                    {"pre": 2, "main": 21}, {"pre": 2, "main": 21.0, "post": 9}, {"pre": -1, "main": 21, "post": 9}):
        print(f"taps: {setting}")
        with pytest.raises(duty.BenchError):
            duty.tap_sources(0.7, setting)


# Votes

def test_decision_deck_fires_the_votes_at_the_given_spacing():
    corner = {"header": "header.spice", "vdd": 0.7}
    initial = {node: 0.35 for node in duty.RC_NODES}
    for count, timing in ((2, duty.BENCH_VOTES), (3, duty.BENCH_VOTES), (3, duty.CHIP_VOTES)):
        deck = duty.decision_deck(corner, "cells.spice", [], 65, 0, initial, "d.dat", count, timing)
        wck = next(line for line in deck.splitlines() if line.startswith("Vwck")).split()
        stop = float(next(line for line in deck.splitlines() if line.startswith(".tran")).split()[2])
        spacing, high = timing
        last = duty.SAMPLE_AT + (count - 1) * spacing
        print(f"votes: {count} at {spacing / PS:.0f} ps: {' '.join(wck[3:])}, stop {stop / PS:.1f} ps")
        assert float(wck[9].rstrip(")")) == pytest.approx(spacing, rel=1e-4)
        assert float(wck[8]) + duty.EDGE == pytest.approx(high, rel=1e-3)
        assert float(wck[5]) + duty.EDGE / 2 == pytest.approx(duty.SAMPLE_AT, rel=1e-4)
        assert last + high - duty.READ_BEFORE_FALL < stop < last + high
    assert duty.SAMPLE_AT >= 8 * duty.CK_PERIOD


def vote_waves(decisions, timing, resolved=True, reset=True, vdd=0.7):
    """StrongARM outputs and DCC_UP for a run whose votes decide as given."""
    spacing, high = timing
    t = np.arange(0.0, duty.SAMPLE_AT + len(decisions) * spacing, 1 * PS)
    waves = {f"v({node})": np.full(t.size, vdd) for node in duty.RESET_NODES}
    latch = np.zeros(t.size)
    for index, (rise, up) in enumerate(zip(duty.vote_rises(len(decisions), timing), decisions)):
        evaluating = (t > rise + 40 * PS) & (t < rise + high)
        losing = "v(xdet.xcompare.outn)" if up else "v(xdet.xcompare.outp)"
        if resolved or index == 0:
            waves[losing][evaluating] = 0.0
            latch[t > rise + 60 * PS] = vdd if up else 0.0
        else:
            waves[losing][evaluating] = vdd / 2
        if not reset:
            waves["v(xdet.xcompare.x)"][(t > rise) & (t < rise + spacing)] = 0.3
    waves["v(dcc_up)"] = latch
    return t, waves


def voter():
    seed = duty.Seed.__new__(duty.Seed)
    seed.corner = {"vdd": 0.7}
    seed.name = "seed 0"
    return seed


def test_read_votes_reads_each_vote():
    for decisions in ([True, True], [True, False, True], [False, True, False]):
        t, waves = vote_waves(decisions, duty.BENCH_VOTES)
        votes = voter().read_votes(t, waves, len(decisions), duty.BENCH_VOTES)
        print(f"votes: {decisions} read as {votes}, majority {dm.majority(votes)}")
        assert votes == decisions


def test_read_votes_refuses_an_unresolved_or_unreset_vote():
    t, waves = vote_waves([True, False], duty.BENCH_VOTES, resolved=False)
    print("votes: the second vote left at mid supply")
    assert voter().read_votes(t, waves, 2, duty.BENCH_VOTES) is None
    t, waves = vote_waves([True, False], duty.BENCH_VOTES, reset=False)
    print("votes: an internal node not reset before the second vote")
    assert voter().read_votes(t, waves, 2, duty.BENCH_VOTES) is None


# Decisions that cross by less than the spread

def test_bracket_takes_votes_that_cross_within_the_spread():
    seed = voter()
    seed.trip_low, seed.trip_high = -math.inf, math.inf
    record = {"actual": 10.25 * MV, "start_error": 0.0, "up": True,
              "votes": [(10.252 * MV, 0.0, True), (10.242 * MV, 0.0, False), (10.232 * MV, 0.0, True)]}
    print("bracket: votes up at 10.252 and 10.232 mV and down at 10.242 mV")
    seed.bracket(record)
    assert seed.trip_low == pytest.approx(10.242 * MV)
    assert seed.trip_high == pytest.approx(10.232 * MV)
    print("bracket: a down 0.2 mV above an up stops the bench")
    with pytest.raises(duty.BenchError, match="decided down at"):
        seed.bracket({"actual": 10.5 * MV, "start_error": 0.0, "up": False, "votes": [(10.44 * MV, 0.0, False)]})


def test_standing_side_inside_a_crossed_bracket_stands_only_when_settled():
    alone = (10.0 * MV, 10.3 * MV)
    print("standing: a settled input between an up at 10.23 mV and a down at 10.24 mV")
    args = (10.235 * MV, 0.5 * MV, True, 10.23 * MV, 10.24 * MV, alone, 0.1 * MV, 0.3)
    assert dm.standing_side(*args, spread=0.15 * MV) is None
    settled = (10.235 * MV, 0.05 * MV, False, 10.23 * MV, 10.24 * MV, alone, 0.1 * MV, 0.3)
    assert dm.standing_side(*settled, spread=0.15 * MV) is False
    print("standing: above both ends the up stands, below both the down")
    assert dm.standing_side(10.6 * MV, 0.5 * MV, False, 10.23 * MV, 10.24 * MV, alone, 0.1 * MV, 0.3, 0.15 * MV) is True
    assert dm.standing_side(9.8 * MV, 0.5 * MV, True, 10.23 * MV, 10.24 * MV, alone, 0.1 * MV, 0.3, 0.15 * MV) is False
    with pytest.raises(dm.DutyError):
        dm.standing_side(*args)
    with pytest.raises(dm.DutyError):
        dm.standing_side(10.235 * MV, 0.5 * MV, True, 10.23 * MV, 10.40 * MV, alone, 0.1 * MV, 0.3, 0.15 * MV)


def test_trip_estimate_takes_the_middle_of_a_crossed_bracket():
    print("trip_estimate: up at 10.23 mV and down at 10.24 mV give 10.235 mV")
    assert dm.trip_estimate(10.117 * MV, 10.24 * MV, 10.23 * MV, 0.1 * MV, 0.15 * MV) == pytest.approx(10.235 * MV)
    with pytest.raises(dm.DutyError):
        dm.trip_estimate(10.117 * MV, 10.40 * MV, 10.23 * MV, 0.1 * MV, 0.15 * MV)
