"""Tests of the duty bench's flip search"""

import math

import numpy as np
import pytest

from benches import duty
from benches import duty_measure as dm

MV = 1e-3


# Trip point to aim at

def test_trip_estimate_takes_the_detector_alone_inside_the_bracket():
    print("trip_estimate: 1.2 mV alone inside -1 to 2 mV")
    assert dm.trip_estimate(1.2 * MV, -1 * MV, 2 * MV, 0.5 * MV) == 1.2 * MV


def test_trip_estimate_falls_back_on_the_bracket():
    print("trip_estimate: alone above -1 to 2 mV gives 1.5 mV, below -1 to -0.6 mV gives -0.9 mV")
    assert dm.trip_estimate(5 * MV, -1 * MV, 2 * MV, 0.5 * MV) == pytest.approx(1.5 * MV)
    assert dm.trip_estimate(-5 * MV, -1 * MV, -0.6 * MV, 0.5 * MV) == pytest.approx(-0.9 * MV)
    print("trip_estimate: one-sided brackets")
    assert dm.trip_estimate(-5 * MV, 1 * MV, math.inf, 0.5 * MV) == pytest.approx(1.5 * MV)
    assert dm.trip_estimate(5 * MV, -math.inf, 1 * MV, 0.5 * MV) == pytest.approx(0.5 * MV)
    assert dm.trip_estimate(5 * MV, -math.inf, math.inf, 0.5 * MV) == 5 * MV


def test_trip_estimate_fails_on_garbled_or_crossed_input():
    with pytest.raises(dm.DutyError):
        dm.trip_estimate(None, -1 * MV, 1 * MV, 0.5 * MV)
    with pytest.raises(dm.DutyError):
        dm.trip_estimate(math.nan, -1 * MV, 1 * MV, 0.5 * MV)
    with pytest.raises(dm.DutyError):
        dm.trip_estimate(0.0, 2 * MV, 1 * MV, 0.5 * MV)
    with pytest.raises(dm.DutyError):
        dm.trip_estimate(0.0, 1 * MV, 1 * MV, 0.5 * MV)


# Crossing of the settled input

def test_crossing_code_interpolates_between_straddling_neighbours():
    print("crossing_code: 2 mV at 60 and -4 mV at 66 cross 0 at 62")
    settled = {40: 30 * MV, 60: 2 * MV, 66: -4 * MV, 90: -40 * MV}
    assert dm.crossing_code(settled, 0.0, -1.2 * MV) == pytest.approx(62.0)
    print("crossing_code: the same in the rising direction of SWAP set")
    rising = {code: -value for code, value in settled.items()}
    assert dm.crossing_code(rising, 0.0, 1.2 * MV) == pytest.approx(62.0)


def test_crossing_code_extrapolates_from_the_two_nearest():
    print("crossing_code: 10 and 7 mV at 64 and 67 reach 1 mV at 73")
    settled = {30: 40 * MV, 64: 10 * MV, 67: 7 * MV}
    assert dm.crossing_code(settled, 1 * MV, -2 * MV) == pytest.approx(73.0)
    print("crossing_code: a lone code uses the given slope, in either direction")
    assert dm.crossing_code({64: 10 * MV}, 1 * MV, -2 * MV) == pytest.approx(68.5)
    assert dm.crossing_code({64: 10 * MV}, 1 * MV, 2 * MV) == pytest.approx(59.5)


def test_crossing_code_ignores_a_measured_slope_of_the_wrong_sign_or_size():
    print("crossing_code: two codes rising where the trim falls keep the given slope")
    settled = {64: 10 * MV, 65: 10.5 * MV}
    assert dm.crossing_code(settled, 1 * MV, -2 * MV) == pytest.approx(64 + 9 / 2)
    print("crossing_code: 0.5 and 7 mV a code against 2 mV a code keep the given slope, 1 mV a code does not")
    assert dm.crossing_code({64: 10 * MV, 65: 9.5 * MV}, 1 * MV, -2 * MV) == pytest.approx(65 + 8.5 / 2)
    assert dm.crossing_code({64: 10 * MV, 65: 3 * MV}, 1 * MV, -2 * MV) == pytest.approx(65 + 2 / 2)
    assert dm.crossing_code({64: 10 * MV, 65: 9 * MV}, 1 * MV, -2 * MV) == pytest.approx(73.0)


def test_crossing_code_fails_on_garbled_input():
    with pytest.raises(dm.DutyError):
        dm.crossing_code({}, 0.0, -1 * MV)
    with pytest.raises(dm.DutyError):
        dm.crossing_code({64: math.nan}, 0.0, -1 * MV)
    with pytest.raises(dm.DutyError):
        dm.crossing_code({64.5: 1 * MV}, 0.0, -1 * MV)
    with pytest.raises(dm.DutyError):
        dm.crossing_code({64: 1 * MV}, 0.0, 0.0)
    with pytest.raises(dm.DutyError):
        dm.crossing_code({64: 1 * MV}, math.inf, -1 * MV)


# Next code to decide

def test_next_code_tries_the_flip_code_and_the_one_under_it():
    print("next_code: 71.8 gives 72 first, 71.3 gives 71 first")
    assert dm.next_code(71.8, -1, 128) == 72
    assert dm.next_code(71.3, -1, 128) == 71
    print("next_code: with 72 known not to ask up, 71.8 gives 71")
    assert dm.next_code(71.8, -1, 72) == 71
    assert dm.next_code(71.3, 71, 128) == 72
    assert dm.next_code(64.0, -1, 128) == 64


def test_next_code_keeps_inside_the_bracket():
    print("next_code: estimates outside 40 to 50 take the code next to the nearer end")
    assert dm.next_code(20.0, 40, 50) == 41
    assert dm.next_code(80.0, 40, 50) == 49
    assert dm.next_code(None, 40, 50) == 45
    assert dm.next_code(200.0, -1, 128) == 127
    assert dm.next_code(-30.0, -1, 128) == 0


def test_next_code_steps_further_inside_with_a_stride():
    print("next_code: stride 4 from either end of 40 to 60, but not past the middle")
    assert dm.next_code(20.0, 40, 60, 4) == 44
    assert dm.next_code(80.0, 40, 60, 4) == 56
    assert dm.next_code(80.0, 40, 60, 32) == 50
    assert dm.next_code(20.0, 40, 60, 32) == 50
    assert dm.next_code(52.3, 40, 60, 4) == 52


def test_next_code_fails_without_a_code_left_or_on_garbled_estimate():
    with pytest.raises(dm.DutyError):
        dm.next_code(40.0, 40, 41)
    with pytest.raises(dm.DutyError):
        dm.next_code(math.nan, 0, 127)
    with pytest.raises(dm.DutyError):
        dm.next_code(80.0, 40, 60, 0)
    with pytest.raises(dm.DutyError):
        dm.next_code(80.0, 40, 60, 1.5)


# duty_rc start

def test_interpolated_start_between_and_beyond_known_codes():
    print("interpolated_start: linear between the neighbours on either side")
    starts = {40: [0.30, 0.40], 50: [0.32, 0.38], 90: [0.50, 0.20]}
    assert dm.interpolated_start(starts, 45) == pytest.approx([0.31, 0.39])
    assert dm.interpolated_start(starts, 60) == pytest.approx([0.365, 0.335])
    print("interpolated_start: beyond the ends from the nearest two")
    assert dm.interpolated_start(starts, 100) == pytest.approx([0.545, 0.155])
    assert dm.interpolated_start(starts, 30) == pytest.approx([0.28, 0.42])
    assert dm.interpolated_start(starts, 50) == pytest.approx([0.32, 0.38])
    assert dm.interpolated_start({64: [0.35, 0.35]}, 70) is None


def test_interpolated_start_fails_on_garbled_starts():
    with pytest.raises(dm.DutyError):
        dm.interpolated_start({40: [0.3, math.nan], 50: [0.3, 0.4]}, 45)
    with pytest.raises(dm.DutyError):
        dm.interpolated_start({40: [0.3, 0.4], 50: [0.3, 0.4, 0.5]}, 45)
    with pytest.raises(dm.DutyError):
        dm.interpolated_start({40: [], 50: []}, 45)


# Side of a decision run

FAR = (-50 * MV, 50 * MV)


def test_standing_side_beyond_an_input_of_that_side():
    print("standing_side: settled 1.4 mV, 0.5 mV off, stands up past an up at 1.2 mV")
    assert dm.standing_side(1.4 * MV, 0.5 * MV, True, 1.2 * MV, -math.inf, FAR, 0.02 * MV, 0.3) is True
    assert dm.standing_side(-1.4 * MV, 0.5 * MV, False, math.inf, -1.2 * MV, FAR, 0.02 * MV, 0.3) is False
    print("standing_side: the same settled input from a down run stands up as well")
    assert dm.standing_side(1.4 * MV, 0.5 * MV, False, 1.2 * MV, 1.0 * MV, FAR, 0.02 * MV, 0.3) is True
    assert dm.standing_side(-1.4 * MV, 0.5 * MV, True, -1.0 * MV, -1.2 * MV, FAR, 0.02 * MV, 0.3) is False


def test_standing_side_allows_for_the_start_error():
    print("standing_side: 1 mV off takes 0.3 mV of margin, so 1.4 mV is short of an up at 1.2 mV")
    assert dm.standing_side(1.4 * MV, 1.0 * MV, True, 1.2 * MV, 0.0, FAR, 0.02 * MV, 0.3) is None
    assert dm.standing_side(1.4 * MV, 1.0 * MV, True, 1.1 * MV, 0.0, FAR, 0.02 * MV, 0.3) is True
    assert dm.standing_side(-1.4 * MV, 1.0 * MV, False, 0.0, -1.2 * MV, FAR, 0.02 * MV, 0.3) is None
    assert dm.standing_side(-1.4 * MV, 1.0 * MV, False, 0.0, -1.1 * MV, FAR, 0.02 * MV, 0.3) is False


def test_standing_side_beyond_the_detector_alone_keeps_the_run_side():
    print("standing_side: 15 mV, 18 mV off, beyond a trip of -7 +- 1 mV keeps the run's up")
    alone = (-8 * MV, -6 * MV)
    assert dm.standing_side(15 * MV, 18 * MV, True, 16 * MV, -math.inf, alone, 0.02 * MV, 0.3) is True
    assert dm.standing_side(-25 * MV, 18 * MV, False, math.inf, -20 * MV, alone, 0.02 * MV, 0.3) is False
    print("standing_side: a run whose own side disagrees, or 1 mV short of the bound, is left open")
    assert dm.standing_side(15 * MV, 18 * MV, False, math.inf, 9 * MV, alone, 0.02 * MV, 0.3) is None
    assert dm.standing_side(-1 * MV, 18 * MV, True, 16 * MV, -math.inf, alone, 0.02 * MV, 0.3) is None


def test_standing_side_of_a_settled_run_is_its_own():
    print("standing_side: between the nearest inputs of each side a run 0.01 mV off keeps its side")
    assert dm.standing_side(1.5 * MV, 0.01 * MV, True, 1.51 * MV, 1.0 * MV, FAR, 0.02 * MV, 0.3) is True
    assert dm.standing_side(1.5 * MV, 0.01 * MV, False, 2.0 * MV, 1.49 * MV, FAR, 0.02 * MV, 0.3) is False
    print("standing_side: 0.05 mV off it is left open")
    assert dm.standing_side(1.5 * MV, 0.05 * MV, True, 1.55 * MV, 1.0 * MV, FAR, 0.02 * MV, 0.3) is None


def test_standing_side_fails_on_crossed_inputs_or_garbled_values():
    with pytest.raises(dm.DutyError):
        dm.standing_side(3 * MV, 0.1 * MV, False, 1 * MV, 2 * MV, FAR, 0.02 * MV, 0.3)
    with pytest.raises(dm.DutyError):
        dm.standing_side(math.nan, 0.1 * MV, True, 1 * MV, 0.0, FAR, 0.02 * MV, 0.3)
    with pytest.raises(dm.DutyError):
        dm.standing_side(1 * MV, -0.1 * MV, True, 1 * MV, 0.0, FAR, 0.02 * MV, 0.3)
    with pytest.raises(dm.DutyError):
        dm.standing_side(1 * MV, 0.1 * MV, 1, 1 * MV, 0.0, FAR, 0.02 * MV, 0.3)
    with pytest.raises(dm.DutyError):
        dm.standing_side(1 * MV, 0.1 * MV, True, math.nan, 0.0, FAR, 0.02 * MV, 0.3)
    with pytest.raises(dm.DutyError):
        dm.standing_side(1 * MV, 0.1 * MV, True, 1 * MV, 0.0, (1 * MV, -1 * MV), 0.02 * MV, 0.3)
    with pytest.raises(dm.DutyError):
        dm.standing_side(1 * MV, 0.1 * MV, True, 1 * MV, 0.0, (None, 1 * MV), 0.02 * MV, 0.3)


# Operating point for the next run

LOG = """Circuit: * duty decision

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xtrim.trimb0                          0.699998
dcc_up                             8.56483e-07
vdd#branch                        -3.27294e-05


No. of Data Rows : 225
"""


def test_parse_initial_solution_reads_nodes_and_skips_currents():
    print("parse_initial_solution: three nodes, no branch current")
    assert dm.parse_initial_solution(LOG) == {"vdd": 0.7, "xtrim.trimb0": 0.699998, "dcc_up": 8.56483e-07}


def test_parse_initial_solution_fails_on_missing_or_garbled_table():
    with pytest.raises(dm.DutyError):
        dm.parse_initial_solution("Circuit: * duty decision\nNo. of Data Rows : 225\n")
    with pytest.raises(dm.DutyError):
        dm.parse_initial_solution(LOG.replace("0.699998", "high"))
    with pytest.raises(dm.DutyError):
        dm.parse_initial_solution(LOG.replace("dcc_up                             8.56483e-07", "dcc_up 1 2"))
    with pytest.raises(dm.DutyError):
        dm.parse_initial_solution(LOG.split("vdd                ")[0])


def test_nodeset_lines_leave_out_the_driven_nodes():
    print("nodeset_lines: ten nodes less two, six a line")
    solution = {f"n{index}": 0.1 * index for index in range(10)}
    lines = dm.nodeset_lines(solution, ["n0", "n7"])
    assert lines[0].startswith(".nodeset v(n1)=0.1 ") and lines[1].startswith("+ ")
    text = " ".join(lines)
    assert "v(n0)" not in text and "v(n7)" not in text and text.count("=") == 8
    with pytest.raises(dm.DutyError):
        dm.nodeset_lines({"n0": 0.1}, ["n0"])


def test_decision_deck_starts_newton_from_the_given_nodes():
    corner = {"header": "header.spice", "vdd": 0.7}
    initial = {node: 0.35 for node in duty.RC_NODES}
    newton = {"dy": 0.02, "xtrim.trimb0": 0.0, "trim0": 0.0, "vdd": 0.7, duty.RC_NODES[1]: 0.3}
    deck = duty.decision_deck(corner, "cells.spice", [], 65, 0, initial, "d.dat", newton=newton)
    nodeset = [line for line in deck.splitlines() if line.startswith((".nodeset", "+ "))]
    print("decision deck:", nodeset)
    assert nodeset == [".nodeset v(dy)=0.02 v(xtrim.trimb0)=0"]
    assert ".nodeset" not in duty.decision_deck(corner, "cells.spice", [], 65, 0, initial, "d.dat")


# Whole search against a model of the detector

class ModelSeed(duty.Seed):
    """A seed whose decision runs come from a model: the settled input falls (SWAP clear) or rises
    (SWAP set) with the code, a start away from it decays through duty_rc to the sample, the
    settled input read from a run moves by pull times the first section's error at the sample,
    and the comparator trips at a fixed input."""

    def __init__(self, settled, trip, offset=0.3 * MV, pull=0.15, process="tt"):
        self.corner = {"vdd": 0.7, "process": process}
        self.seed = 0
        self.name = "seed 0"
        self.cpu = 0.0
        self.slow_runs = 0
        self.runs = 0
        self.retries = 0
        self.spent = {}
        self.rc = dm.rc_matrices(10e3, 120e-15, 120e-15)
        self.decisions = {0: {}, 1: {}}
        self.tried = {0: {}, 1: {}}
        self.solutions = {0: None, 1: None}
        self.open_runs = 0
        self.trip_low, self.trip_high = -math.inf, math.inf
        self.trip_alone = None
        self.flips = []
        self.ripples = []
        self.settled_at = settled
        self.true_trip = trip
        self.offset = offset
        self.pull = pull
        self.log = []

    def sweep_trip(self, common):
        self.trip_alone = self.true_trip + self.offset

    @staticmethod
    def steady(settled):
        mid, avg, midb, avgb = duty.RC_NODES
        return {mid: 0.35 - settled / 2, avg: 0.35 - settled / 2, midb: 0.35 + settled / 2, avgb: 0.35 + settled / 2}

    def decide(self, code, swap, initial):
        true = self.settled_at(code, swap)
        steady = self.steady(true)
        decay = dm._expm(self.rc[0] * (duty.SAMPLE_AT + 5e-12))
        mid, avg, midb, avgb = duty.RC_NODES
        low = decay @ np.array([initial[mid] - steady[mid], initial[avg] - steady[avg]])
        high = decay @ np.array([initial[midb] - steady[midb], initial[avgb] - steady[avgb]])
        actual = float(true + high[1] - low[1])
        error = abs(high[0] - low[0]) + abs(high[1] - low[1])
        measured = true + self.pull * (high[0] - low[0])
        aim = measured - duty.PULL * (high[0] - low[0] + actual - measured)
        self.log.append((code, swap))
        self.spent["decide"] = (len(self.log), 0.0)
        return {"code": code, "swap": swap, "up": actual > self.true_trip, "settled": measured,
                "actual": actual, "error": actual - measured, "start_error": float(error), "aim": aim,
                "initial": self.steady(aim), "ripple_sample": 0.0, "ripple_peak": 0.0}


def model(offset, step, bend=0.0, skew=0.0):
    """Settled input in volts: a trim step in volts a code, a bend of the trim curve and a replica skew."""
    def settled(code, swap):
        duty_error = offset - step * (code - 64) - bend * (code - 64) ** 2 / 64
        return (duty_error if swap == 0 else -duty_error) + skew
    return settled


def brute_flip(settled, trip, swap):
    asks = [(settled(code, swap) > trip) != bool(swap) for code in range(128)]
    return next((code for code, up in enumerate(asks) if not up), 128)


@pytest.mark.parametrize("offset, step, bend, skew, trip", [
    (18 * MV, 1.2 * MV, 0.0, 0.0, 0.3 * MV),
    (7 * MV, 0.9 * MV, 0.05 * MV, -24 * MV, 10.4 * MV),
    (30 * MV, 2.8 * MV, -0.5 * MV, 30 * MV, -3.3 * MV),
    (2 * MV, 0.8 * MV, 0.1 * MV, 5 * MV, 4.4 * MV),
])
def test_search_finds_the_flip_of_both_swaps(offset, step, bend, skew, trip):
    settled = model(offset, step, bend, skew)
    seed = ModelSeed(settled, trip)
    flips = []
    for swap in (0, 1):
        flips.append(seed.find_flip(swap))
        seed.flips.append(flips[-1])
    wanted = [brute_flip(settled, trip, swap) for swap in (0, 1)]
    print(f"search: flips {flips} (wanted {wanted}) in {len(seed.log)} decision runs, {seed.open_runs} left open")
    assert flips == wanted
    assert len(seed.log) <= 14
    for swap, flip in zip((0, 1), flips):
        assert 0 < flip < 128
        assert (flip - 1) in seed.decisions[swap] and flip in seed.decisions[swap]


def test_search_fails_when_one_trip_point_cannot_explain_the_decisions():
    print("search: a comparator whose trip point follows SWAP (+5 and -5 mV) stops the bench")
    settled = model(18 * MV, 1.2 * MV)
    seed = ModelSeed(settled, 0.0)
    plain = seed.decide

    def following(code, swap, initial):
        record = plain(code, swap, initial)
        record["up"] = record["actual"] > (-5 * MV if swap else 5 * MV)
        return record

    seed.decide = following
    seed.flips.append(seed.find_flip(0))
    with pytest.raises(duty.BenchError, match="decided down at"):
        seed.find_flip(1)


def test_search_fails_when_a_start_never_settles():
    print("search: a decision that never starts settled stops after the allowed runs")
    settled = model(18 * MV, 1.2 * MV)
    seed = ModelSeed(settled, 0.0)
    plain = seed.decide

    def drifting(code, swap, initial):
        record = plain(code, swap, initial)
        if abs(record["settled"]) < 2 * MV:
            record["actual"] = record["settled"] + (1 * MV if record["settled"] < 0 else -1 * MV)
            record["up"] = bool(record["actual"] > 0.0)
            record["error"] = record["actual"] - record["settled"]
            record["start_error"] = 1 * MV
        return record

    seed.decide = drifting
    with pytest.raises(duty.BenchError):
        seed.find_flip(0)
