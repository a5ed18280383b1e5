"""Word drive against the logic's output cell"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import word_source_check as check  # noqa: E402

VDD = 0.7
STEP = 0.1e-12
LOADS = [6.5e-15, 12.5e-15]


def ramp(t, start, edge, rising):
    share = min(max((t - start) / edge, 0.0), 1.0)
    return VDD * (share if rising else 1 - share)


def edges_run(delays, edges, rise_first=True, stop=1.6e-9):
    """A source with an edge every 400 ps and an output that follows each with a known delay and ramp.

    delays and edges give the output's 50 % delay and 20 to 80 % time for rising and falling edges.
    """
    times = [n * STEP for n in range(int(stop / STEP))]
    starts = [100e-12 + 400e-12 * k for k in range(int((stop - 100e-12) / 400e-12))]
    source, output = [], []
    for t in times:
        passed = [start for start in starts if start <= t]
        rising = (len(passed) % 2 == 1) == rise_first
        level = VDD if rising else 0.0
        if passed:
            last = passed[-1]
            previous_level = 0.0 if rising else VDD
            source.append(previous_level + (level - previous_level) * min((t - last) / 1e-12, 1.0))
            kind = "rise" if rising else "fall"
            full = edges[kind] / 0.6
            output.append(ramp(t, last + 0.5e-12 + delays[kind] - full / 2, full, rising))
        else:
            source.append(0.0 if rise_first else VDD)
            output.append(0.0 if rise_first else VDD)
    return times, source, output


@pytest.mark.parametrize("rise_first", [True, False])
def test_edge_figures_of_a_known_output(rise_first):
    print(f"known delays of 20 and 31 ps and edges of 12 and 18 ps, {'rising' if rise_first else 'falling'} first")
    delays = {"rise": 20e-12, "fall": 31e-12}
    edges = {"rise": 12e-12, "fall": 18e-12}
    times, source, output = edges_run(delays, edges, rise_first)
    found = check.edge_figures(times, source, output, VDD)
    for kind in ("rise", "fall"):
        assert found[kind][0] == pytest.approx(delays[kind], abs=0.1e-12)
        assert found[kind][1] == pytest.approx(edges[kind], abs=0.1e-12)

    # Take the sense delay off the stand-in's delays
    lagged = check.edge_figures(times, source, output, VDD, lag=1e-12)
    assert lagged["rise"][0] == pytest.approx(19e-12, abs=0.1e-12)


def test_drive_figures_give_the_slope_between_the_loads():
    print("outputs 18 ps apart over 6 fF give 3 ps/fF, the stand-in less its sense delay")
    small = edges_run({"rise": 20e-12, "fall": 25e-12}, {"rise": 12e-12, "fall": 10e-12})
    large = edges_run({"rise": 38e-12, "fall": 37e-12}, {"rise": 20e-12, "fall": 16e-12})
    times, source = small[0], small[1]
    figures = check.drive_figures(times, source, [small[2], large[2]], [small[2], large[2]], LOADS, VDD)
    assert figures["cell_slope_rise_ps_per_ff"] == pytest.approx(3.0, abs=0.03)
    assert figures["cell_slope_fall_ps_per_ff"] == pytest.approx(2.0, abs=0.03)
    assert figures["cell_edge_rise_ps"] == pytest.approx(12.0, abs=0.1)
    assert figures["cell_delay_fall_ps"] == pytest.approx(25.0, abs=0.1)
    assert figures["drive_delay_rise_ps"] == pytest.approx(19.0, abs=0.1)


def test_missing_output_edge_fails():
    print("an output that never moves is refused")
    times, source, _ = edges_run({"rise": 20e-12, "fall": 20e-12}, {"rise": 12e-12, "fall": 12e-12})
    with pytest.raises(SystemExit):
        check.edge_figures(times, source, [0.0] * len(times), VDD)


def test_output_short_of_80_percent_fails():
    print("an output that stops at 70 % of the supply is refused")
    times, source, output = edges_run({"rise": 20e-12, "fall": 20e-12}, {"rise": 12e-12, "fall": 12e-12})
    with pytest.raises(SystemExit):
        check.edge_figures(times, source, [0.7 * value for value in output], VDD)


def test_garbled_or_missing_drive_file_fails(tmp_path):
    print("a drive file with a word in it, too few columns or none at all is refused")
    path = tmp_path / "drive.txt"
    path.write_text("time v(a) v(cell1) v(drive1) v(cell2) v(drive2)\n0 0 0 0 0 0\n1e-12 0.7 x 0 0 0\n")
    with pytest.raises(SystemExit):
        check.read_drive(path, 2)
    path.write_text("time v(a) v(cell1)\n0 0 0\n1e-12 0.7 0\n")
    with pytest.raises(SystemExit):
        check.read_drive(path, 2)
    with pytest.raises(SystemExit):
        check.read_drive(tmp_path / "absent.txt", 2)


def test_ramp_behind_a_pole_known_answers():
    print("a step crosses half at tau ln 2, a slow ramp at half its edge plus tau")
    tau = 10e-12
    assert check.ramp_crossing(0.5, 0.0, tau) == pytest.approx(tau * math.log(2), rel=1e-6)
    assert check.ramp_crossing(0.5, 400e-12, tau) == pytest.approx(200e-12 + tau, rel=1e-4)
    assert check.ramp_crossing(0.8, 0.0, tau) - check.ramp_crossing(0.2, 0.0, tau) == pytest.approx(
        tau * math.log(4), rel=1e-6)


def test_fit_finds_a_known_stand_in():
    print("a stand-in of 2.5 kOhm and 20 ps is found again from its slope and edge")
    _, slope, edge = check.stand_in(2500.0, 20e-12, LOADS)
    ohms, ramp_edge = check.fit_drive(slope, edge, LOADS)
    assert ohms == pytest.approx(2500.0, rel=1e-3)
    assert ramp_edge == pytest.approx(20e-12, rel=1e-3)


def test_fit_takes_the_shortest_edge_when_the_slope_alone_is_slower():
    print("an edge faster than the resistance allows gives the shortest bridge edge")
    ohms, ramp_edge = check.fit_drive(2.5e-12, 10e-12, LOADS)
    assert ramp_edge == check.SHORTEST_EDGE
    assert check.stand_in(ohms, ramp_edge, LOADS)[1] == pytest.approx(2.5e-12, rel=1e-3)


@pytest.mark.parametrize("slope, edge", [(0.0, 10e-12), (2e-12, 0.0), (-1e-12, 10e-12)])
def test_fit_refuses_a_slope_or_edge_of_zero(slope, edge):
    print(f"no stand-in for a slope of {slope} and an edge of {edge}")
    with pytest.raises(SystemExit):
        check.fit_drive(slope, edge, LOADS)


def test_words_are_sampled_half_a_cycle_after_their_launch():
    print("a word launched 700 ps after WCK is read from its launch, and not at the cycle's middle")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_prbs7 import synthetic_run

    _, times, clock, data, vdd = synthetic_run(700e-12)
    word_errors, bit_errors, undecided, delays = check.compare(times, clock, data, vdd, launch=700e-12)
    assert (word_errors, bit_errors, undecided) == (0, 0, 0)
    assert sum(delays) / len(delays) == pytest.approx(700e-12, abs=1.5e-12)
    word_errors, _, _, _ = check.compare(times, clock, data, vdd)
    assert word_errors > 0
