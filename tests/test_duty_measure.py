"""Tests of the duty bench measurements and loop rules"""

import math

import numpy as np
import pytest

from benches import duty_measure as dm
from benches.prbs import prbs7_bits

UI = 40e-12


def crossings_with(mismatch, count=40, jitter=0.0, start=100e-12, seed=3):
    # boundaries alternate even-start and odd-start; the even UI is longer by mismatch
    rng = np.random.default_rng(seed)
    times = []
    t = start
    for k in range(count):
        times.append(t + rng.normal(0.0, jitter))
        t += UI + (mismatch / 2 if k % 2 == 0 else -mismatch / 2)
    return np.array(times), start


# UI mismatch

def periodic_crossings(mismatch, distortion=0.0, isi=0.0, period=23, periods=2, lead=3, start=100e-12):
    """Crossings of a repeated PRBS7 run with a known UI mismatch, ones longer by distortion,
    and a shift of isi for each bit of the run before the transition."""
    run = prbs7_bits(29 + period)[29:]
    bits = [run[k % period] for k in range(lead + periods * period + 1)]
    times, rising = [], []
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        length = 1
        while k - length - 1 >= 0 and bits[k - length - 1] == bits[k - 1]:
            length += 1
        parity = -mismatch / 4 if k % 2 == 0 else mismatch / 4
        direction = -distortion / 2 if bits[k] else distortion / 2
        times.append(start + k * UI + parity + direction + isi * length)
        rising.append(bool(bits[k]))
    return np.array(times), np.array(rising), start, lead


def test_paired_mismatch_known_answer():
    print("paired_mismatch: 2 ps longer even UIs, no other distortion")
    times, _, first, lead = periodic_crossings(2e-12)
    assert dm.paired_mismatch(times, UI, first, 23, lead) == pytest.approx(2e-12, abs=1e-15)


def test_paired_mismatch_sign_follows_the_longer_ui():
    print("paired_mismatch: odd UIs longer by 1.5 ps gives -1.5 ps")
    times, _, first, lead = periodic_crossings(-1.5e-12)
    assert dm.paired_mismatch(times, UI, first, 23, lead) == pytest.approx(-1.5e-12, abs=1e-15)
    assert dm.paired_mismatch(times, UI, first + UI, 23, lead - 1) == pytest.approx(1.5e-12, abs=1e-15)


def test_paired_mismatch_ignores_pulse_width_and_isi():
    print("paired_mismatch: 0.5 ps mismatch under 3 ps of pulse width distortion and 0.7 ps a bit of ISI")
    times, rising, first, lead = periodic_crossings(0.5e-12, distortion=3e-12, isi=0.7e-12)
    assert dm.paired_mismatch(times, UI, first, 23, lead) == pytest.approx(0.5e-12, abs=1e-15)

    # an unpaired window of the same crossings reads the distortion as mismatch
    index = np.rint((times - first) / UI).astype(int)
    offset = times - (first + index * UI)
    inside = (index >= lead) & (index < lead + 23)
    naive = 2 * (offset[inside & (index % 2 == 1)].mean() - offset[inside & (index % 2 == 0)].mean())
    print(f"paired_mismatch: one period alone reads {naive * 1e12:.2f} ps")
    assert abs(naive - 0.5e-12) > 0.5e-12


def test_pulse_width_distortion_known_answer_both_signs():
    print("pulse_width_distortion: ones 3 ps longer, then 2 ps shorter, under 1 ps of mismatch")
    times, rising, first, lead = periodic_crossings(1e-12, distortion=3e-12)
    assert dm.pulse_width_distortion(times, rising, UI, first, 23, lead) == pytest.approx(3e-12, abs=1e-15)
    times, rising, first, lead = periodic_crossings(1e-12, distortion=-2e-12)
    assert dm.pulse_width_distortion(times, rising, UI, first, 23, lead) == pytest.approx(-2e-12, abs=1e-15)


def test_paired_mismatch_rejects_a_missing_partner():
    times, _, first, lead = periodic_crossings(1e-12)
    with pytest.raises(dm.DutyError, match="not periodic"):
        dm.paired_mismatch(np.delete(times, 4), UI, first, 23, lead)


def test_paired_mismatch_rejects_even_period_and_garbled_input():
    times, rising, first, lead = periodic_crossings(1e-12)
    with pytest.raises(dm.DutyError, match="odd"):
        dm.paired_mismatch(times, UI, first, 22, lead)
    with pytest.raises(dm.DutyError):
        dm.paired_mismatch([], UI, first, 23, lead)
    garbled = times.copy()
    garbled[3] = float("nan")
    with pytest.raises(dm.DutyError):
        dm.paired_mismatch(garbled, UI, first, 23, lead)
    with pytest.raises(dm.DutyError):
        dm.paired_mismatch(times, 0.0, first, 23, lead)
    with pytest.raises(dm.DutyError, match="direction"):
        dm.pulse_width_distortion(times, rising[:-1], UI, first, 23, lead)


def test_paired_mismatch_rejects_crossings_off_the_grid():
    times, _, first, lead = periodic_crossings(0.0)
    times[5] += 0.45 * UI
    with pytest.raises(dm.DutyError):
        dm.paired_mismatch(times, UI, first, 23, lead)


# Worst over the seeds

def test_worst_magnitude_in_both_orders():
    assert dm.worst_magnitude({1: 0.5, 2: -2.5, 3: 1.0}) == (2.5, 2)
    assert dm.worst_magnitude({3: 1.0, 2: -2.5, 1: 0.5}) == (2.5, 2)
    assert dm.worst_magnitude({1: 2.0, 2: 0.1}) == (2.0, 1)
    assert dm.worst_magnitude({2: 0.1, 1: 2.0}) == (2.0, 1)


def test_worst_magnitude_fails_on_missing_seed_figure():
    with pytest.raises(dm.DutyError):
        dm.worst_magnitude({})
    with pytest.raises(dm.DutyError):
        dm.worst_magnitude({1: 0.5, 2: None})
    with pytest.raises(dm.DutyError):
        dm.worst_magnitude({1: float("nan")})


# Loop rules

def test_lock_from_below_stops_one_under_the_flip():
    print("loop: flip at 70 from 64 locks at 69")
    assert dm.loop_lock(lambda code: code < 70) == (69, False)


def test_lock_from_above_stops_at_the_flip():
    assert dm.loop_lock(lambda code: code < 60) == (60, False)
    assert dm.loop_lock(lambda code: code < 64) == (64, False)


def test_lock_keeps_the_rail_code():
    print("loop: every code asks up, so the loop keeps 127")
    assert dm.loop_lock(lambda code: True) == (127, True)
    assert dm.loop_lock(lambda code: False) == (0, True)


def test_lock_at_the_rail_edge_is_not_a_rail():
    assert dm.loop_lock(lambda code: code < 127) == (126, False)
    assert dm.loop_lock(lambda code: code < 1) == (1, False)


def test_combine_locks_mean_and_rails():
    assert dm.combine_locks((60, False), (67, False)) == (64, False)
    assert dm.combine_locks((67, False), (60, False)) == (64, False)
    assert dm.combine_locks((127, True), (70, False)) == (127, True)
    assert dm.combine_locks((70, False), (0, True)) == (0, True)
    assert dm.combine_locks((127, True), (0, True)) == (64, True)


def test_flip_code_by_bisection():
    asked = []

    def asks(code):
        asked.append(code)
        return code < 93

    assert dm.flip_code(asks) == 93
    assert len(asked) <= 9
    assert dm.flip_code(lambda code: True) == 128
    assert dm.flip_code(lambda code: False) == 0


# Mismatch netlist

CELLS = """
.subckt inv A Y VDD VSS
N1 Y A VDD VDD pmos_lvt l=20n nfin=4 m=1
N2 Y A VSS VSS nmos_lvt l=20n nfin=2 m=2
.ends
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv
.ends
.subckt plain A Y VDD VSS
N1 Y A VSS VSS nmos_lvt l=20n nfin=1 m=1
.ends
"""


def test_every_instance_gets_its_own_offsets():
    subckts = dm.read_subckts(CELLS)
    top = ["xa in mid vdd 0 pair", "xb mid out vdd 0 plain"]
    lines, copies, drawn = dm.mismatch_netlist(top, subckts, ["inv"], 0.03, np.random.default_rng(1))
    assert len(drawn) == 4
    assert "plain" in lines[1] and "pair__" in lines[0]
    assert copies.count("delvtrand=") == 4
    assert len({offset for _, _, offset in drawn}) == 4


def test_offset_sigma_falls_with_fins():
    subckts = dm.read_subckts(CELLS)
    rng = np.random.default_rng(7)
    top = [f"x{k} a y vdd 0 inv" for k in range(2000)]
    _, _, drawn = dm.mismatch_netlist(top, subckts, ["inv"], 0.03, rng)
    four = np.array([offset for _, fins, offset in drawn if fins == 4])
    assert np.std(four) == pytest.approx(0.03 / math.sqrt(4), rel=0.06)
    assert np.mean(four) == pytest.approx(0.0, abs=0.002)


def test_mismatch_netlist_fails_on_missing_cell_or_size():
    subckts = dm.read_subckts(CELLS)
    with pytest.raises(dm.DutyError):
        dm.mismatch_netlist(["x1 a y vdd 0 inv"], subckts, ["sel2"], 0.03, np.random.default_rng(1))
    broken = dm.read_subckts(".subckt inv A Y\nN1 Y A 0 0 nmos_lvt l=20n nfin={n}\n.ends\n")
    with pytest.raises(dm.DutyError):
        dm.mismatch_netlist(["x1 a y inv"], broken, ["inv"], 0.03, np.random.default_rng(1))
    with pytest.raises(dm.DutyError):
        dm.read_subckts(".subckt inv A Y\nN1 Y A 0 0 nmos_lvt nfin=1\n")


# Averaging network

def test_rc_periodic_mean_and_ripple():
    print("rc: 55 % square wave through two 1.2 ns sections")
    a, b = dm.rc_matrices(10e3, 120e-15, 120e-15)
    period = 80e-12
    t = np.linspace(0, 10 * period, 20001)
    u = np.where((t % period) < 0.55 * period, 0.7, 0.0)
    state, _, ripple = dm.rc_periodic(a, b, t, u, 9 * period, period)
    assert state[1] == pytest.approx(0.385, abs=0.3e-3)
    # fundamental of 0.7 V through (w*tau)^2 with tau = 1.2 ns
    amplitude = 0.7 * 2 / math.pi * math.sin(math.pi * 0.55) / (2 * math.pi / period * 1.2e-9) ** 2
    assert np.max(np.abs(ripple)) == pytest.approx(amplitude, rel=0.15)


def test_initial_for_moves_the_later_state_exactly():
    a, b = dm.rc_matrices(10e3, 120e-15, 120e-15)
    t = np.linspace(0, 400e-12, 4001)
    u = 0.35 + 0.3 * np.sin(2 * math.pi * t / 80e-12)
    start = np.array([0.30, 0.33])
    later = dm.rc_response(a, b, t, u, 0.0, 400e-12, start)
    wanted = later + np.array([1e-3, -2e-3])
    moved = dm.rc_response(a, b, t, u, 0.0, 400e-12, start + dm.initial_for(a, later, wanted, 400e-12))
    assert moved == pytest.approx(wanted, abs=1e-7)


def test_rc_rejects_bad_values():
    with pytest.raises(dm.DutyError):
        dm.rc_matrices(0.0, 1e-15, 1e-15)
    a, b = dm.rc_matrices(10e3, 120e-15, 120e-15)
    with pytest.raises(dm.DutyError):
        dm.rc_response(a, b, [0.0, 1e-12], [0.0, 0.0], 0.0, 5e-12, [0.0, 0.0])


# UI grid shared by the segments of a run

def test_grid_start_known_phase():
    times, first = crossings_with(2e-12, count=60, start=113e-12)
    # odd-start boundaries sit 1 ps late, so the mean phase is 0.5 ps after the first boundary
    assert dm.grid_start(times, UI, 100e-12) == pytest.approx(113.5e-12, abs=0.05e-12)


def test_grid_start_keeps_parity_across_segments():
    print("grid: a second segment with the opposite mismatch keeps its sign")
    first_half, _, _, lead = periodic_crossings(2e-12, start=113e-12)
    second_half, _, _, _ = periodic_crossings(-2e-12, start=113e-12 + 50 * UI)
    both = np.concatenate([first_half, second_half])
    start = dm.grid_start(both, UI, 100e-12)
    assert dm.paired_mismatch(first_half, UI, start, 23, lead) == pytest.approx(2e-12, abs=0.3e-12)
    assert dm.paired_mismatch(second_half, UI, start, 23, 50 + lead) == pytest.approx(-2e-12, abs=0.3e-12)


def test_grid_start_rejects_scattered_or_missing_crossings():
    with pytest.raises(dm.DutyError):
        dm.grid_start([1e-12, 2e-12], UI, 0.0)
    scattered = np.random.default_rng(5).uniform(0, 100 * UI, 200)
    with pytest.raises(dm.DutyError):
        dm.grid_start(scattered, UI, 0.0)


# Trip point of the detector alone

def test_trip_bracket_known_answer_in_both_orders():
    points = [(-4e-3, False), (1.2e-3, False), (1.4e-3, True), (6e-3, True)]
    assert dm.trip_bracket(points) == (1.2e-3, 1.4e-3)
    assert dm.trip_bracket(list(reversed(points))) == (1.2e-3, 1.4e-3)


def test_trip_bracket_fails_on_one_side_crossed_or_garbled():
    with pytest.raises(dm.DutyError):
        dm.trip_bracket([])
    with pytest.raises(dm.DutyError):
        dm.trip_bracket([(1e-3, True), (2e-3, True)])
    with pytest.raises(dm.DutyError):
        dm.trip_bracket([(1e-3, True), (2e-3, False)])
    with pytest.raises(dm.DutyError):
        dm.trip_bracket([(math.nan, True), (2e-3, False)])
    with pytest.raises(dm.DutyError):
        dm.trip_bracket([(1e-3, 1), (2e-3, False)])


def test_parse_trip_log_doubles_the_half_and_reads_the_side():
    log = "Note: noise\ntrip_point -0.002 7.8E-07\ntrip_point 0.0009 0.69998\n"
    assert dm.parse_trip_log(log, 0.7) == [(-0.004, False), (0.0018, True)]


def test_parse_trip_log_fails_on_missing_garbled_or_unresolved_lines():
    with pytest.raises(dm.DutyError):
        dm.parse_trip_log("no sweep here\n", 0.7)
    with pytest.raises(dm.DutyError):
        dm.parse_trip_log("trip_point 0.001\n", 0.7)
    with pytest.raises(dm.DutyError):
        dm.parse_trip_log("trip_point 0.001 high\n", 0.7)
    with pytest.raises(dm.DutyError):
        dm.parse_trip_log("trip_point 0.001 0.35\n", 0.7)


def test_duty_pattern_is_an_odd_run_of_prbs7():
    from benches import duty
    print("duty pattern: a 23-bit run of PRBS7, repeated")
    bits = duty.pattern_bits(3 * duty.PATTERN_BITS + 5)
    assert duty.PATTERN_BITS % 2 == 1
    assert bits[:duty.PATTERN_BITS] == prbs7_bits(52)[29:52]
    assert bits[duty.PATTERN_BITS:2 * duty.PATTERN_BITS] == bits[:duty.PATTERN_BITS]
    run = bits[:duty.PATTERN_BITS]
    transitions = sum(run[k] != run[k - 1] for k in range(duty.PATTERN_BITS))
    assert sum(run) == 12 and transitions == 12


# Spread over the seeds

def test_three_sigma_known_answer_with_the_sample_deviation():
    print("three_sigma: 1, 2, 3 and 4 ps give a mean of 2.5 ps and a sample sigma of 1.291 ps")
    mean, sigma, figure = dm.three_sigma({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0})
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert figure == pytest.approx(2.5 + 3 * math.sqrt(5 / 3))


def test_three_sigma_takes_the_magnitude_of_a_negative_mean():
    print("three_sigma: -0.5, -1.5 and +0.4 ps give |mean| + 3 sigma in either order")
    values = [-0.5, -1.5, 0.4]
    sigma = float(np.std(values, ddof=1))
    for order in (values, values[::-1]):
        mean, spread, figure = dm.three_sigma(dict(enumerate(order)))
        assert mean == pytest.approx(-0.5333333)
        assert spread == pytest.approx(sigma)
        assert figure == pytest.approx(0.5333333 + 3 * sigma)


def test_three_sigma_refuses_one_seed_and_garbled_figures():
    print("three_sigma: one seed has no sigma")
    with pytest.raises(dm.DutyError, match="at least two seeds"):
        dm.three_sigma({7: 1.2})
    with pytest.raises(dm.DutyError):
        dm.three_sigma({})
    for garbled in (math.nan, math.inf, None, "1.2", True):
        print(f"three_sigma: a seed giving {garbled!r}")
        with pytest.raises(dm.DutyError):
            dm.three_sigma({1: 1.0, 2: garbled, 3: 0.5})


# Clock settling

def test_high_minus_low_known_answer_and_sign():
    rises = np.arange(6) * 80e-12
    print("high_minus_low: 44 ps high in an 80 ps period gives +8 ps, 36 ps gives -8 ps")
    longer = dm.high_minus_low(rises, rises[:-1] + 44e-12)
    shorter = dm.high_minus_low(rises, rises[:-1] + 36e-12)
    assert len(longer) == 5
    assert all(value == pytest.approx(8e-12) for _, value in longer)
    assert all(value == pytest.approx(-8e-12) for _, value in shorter)
    assert [at for at, _ in longer] == pytest.approx(list(rises[:-1]))


def test_high_minus_low_fails_on_missing_or_garbled_edges():
    rises = np.arange(4) * 80e-12
    falls = rises[:-1] + 40e-12
    print("high_minus_low: a missing fall, two falls in a period, unsorted or NaN times")
    with pytest.raises(dm.DutyError):
        dm.high_minus_low(rises, falls[[0, 2]])
    with pytest.raises(dm.DutyError):
        dm.high_minus_low(rises, np.sort(np.concatenate([falls, [50e-12]])))
    with pytest.raises(dm.DutyError):
        dm.high_minus_low(rises[::-1], falls)
    with pytest.raises(dm.DutyError):
        dm.high_minus_low(rises, np.array([40e-12, math.nan, 200e-12]))
    with pytest.raises(dm.DutyError):
        dm.high_minus_low(rises[:1], falls[:1])


# The logic's vote

def test_majority_of_three_and_a_split_of_two():
    print("majority: two equal votes settle it, a split waits for the third")
    assert dm.majority([True, True]) is True
    assert dm.majority([False, False]) is False
    assert dm.majority([True, False]) is None
    assert dm.majority([True, False, True]) is True
    assert dm.majority([False, True, False]) is False
    assert dm.majority([True, True, False]) is True


def test_majority_fails_on_garbled_votes():
    for votes in ([True], [True, True, True, False], [1, 0], [True, None], []):
        print(f"majority: {votes!r}")
        with pytest.raises(dm.DutyError):
            dm.majority(votes)


# clock phase of the CKD edges

def test_clock_phase_known_answer():
    period = 80e-12
    edges = np.array([23e-12 + k * period for k in range(6)])
    assert dm.clock_phase(edges, period) == pytest.approx(23e-12, abs=1e-15)


def test_clock_phase_across_the_period_boundary():
    period = 80e-12
    edges = np.array([79e-12, 161e-12, 239e-12, 321e-12])
    phase = dm.clock_phase(edges, period)
    assert min(phase, period - phase) == pytest.approx(0.0, abs=1e-14)


def test_clock_phase_refuses_a_spread_beyond_the_limit():
    period = 80e-12
    edges = np.array([10e-12, 90e-12, 175e-12])
    with pytest.raises(dm.DutyError):
        dm.clock_phase(edges, period, spread_limit=2e-12)
    assert dm.clock_phase(edges, period, spread_limit=5e-12) == pytest.approx(11.67e-12, abs=0.05e-12)


def test_clock_phase_refuses_missing_or_garbled_edges():
    with pytest.raises(dm.DutyError):
        dm.clock_phase(np.array([5e-12]), 80e-12)
    with pytest.raises(dm.DutyError):
        dm.clock_phase(np.array([5e-12, np.nan, 165e-12]), 80e-12)


# pad grid placed from the main tap line

def tap_and_pad(delay, mismatch=3e-12, rise=7e-12, selector=14e-12, periods=5):
    # high-phase UIs start at the CKD rises, each mismatch/2 longer than a half period
    run = prbs7_bits(29 + 23)[29:]
    bits = [run[k % 23] for k in range(23 * periods)]
    starts = [rise + selector]
    for k in range(1, len(bits) + 1):
        starts.append(starts[-1] + (UI + mismatch / 2 if (k - 1) % 2 == 0 else UI - mismatch / 2))
    tap = np.array([starts[k] for k in range(1, len(bits)) if bits[k] != bits[k - 1]])
    return tap, tap + delay


@pytest.mark.parametrize("delay", [22e-12, 38e-12, 41.5e-12, 55e-12, 79e-12, 121e-12])
def test_pad_grid_start_keeps_the_high_phase_even(delay):
    tap, pad = tap_and_pad(delay)
    first = dm.pad_grid_start(tap, pad, UI, 7e-12, 23)
    index = int(round((first - (7e-12 + 14e-12 + delay)) / UI))
    assert index % 2 == 0
    assert abs(first - (7e-12 + 14e-12 + delay + index * UI)) < 3e-12
    mismatch = dm.paired_mismatch(pad, UI, first, 23, int(math.ceil((pad[0] - first) / UI)))
    assert mismatch == pytest.approx(3e-12, abs=0.05e-12)


def test_pad_grid_start_follows_the_sign_of_the_mismatch():
    tap, pad = tap_and_pad(39e-12, mismatch=-5e-12)
    first = dm.pad_grid_start(tap, pad, UI, 7e-12, 23)
    mismatch = dm.paired_mismatch(pad, UI, first, 23, int(math.ceil((pad[0] - first) / UI)))
    assert mismatch == pytest.approx(-5e-12, abs=0.05e-12)


def test_pad_grid_start_refuses_a_pad_of_another_pattern():
    tap, pad = tap_and_pad(40e-12)
    rng = np.random.default_rng(5)
    keep = rng.random(pad.size) > 0.4
    with pytest.raises(dm.DutyError):
        dm.pad_grid_start(tap, pad[keep], UI, 7e-12, 23)


def test_pad_grid_start_refuses_short_or_garbled_records():
    tap, pad = tap_and_pad(40e-12)
    with pytest.raises(dm.DutyError):
        dm.pad_grid_start(tap[:10], pad, UI, 7e-12, 23)
    garbled = pad.copy()
    garbled[4] = np.nan
    with pytest.raises(dm.DutyError):
        dm.pad_grid_start(tap, garbled, UI, 7e-12, 23)
