"""Tests of the clock path measurements"""

from pathlib import Path

import numpy as np
import pytest

from benches import clock_measure as cm
from benches import clock_path as cp
from benches import measure

PS = 1e-12
VDD = 0.7
CASES = Path(__file__).parent / "cases"


def clock_wave(edges, high=VDD, low=0.0, ramp=10 * PS, stop=None, step=0.05 * PS):
    """A trapezoid clock starting low, with its edges centred at the given times."""
    stop = stop if stop is not None else edges[-1] + 60 * PS
    t = np.arange(0.0, stop, step)
    v = np.full_like(t, low)
    level = low
    for index, centre in enumerate(edges):
        target = high if index % 2 == 0 else low
        ramp_part = np.clip((t - (centre - ramp / 2)) / ramp, 0.0, 1.0)
        after = t >= centre - ramp / 2
        v[after] = level + (target - level) * ramp_part[after]
        level = target
    return t, v


def clock_edges(periods=12, high_time=40 * PS, period=80 * PS, start=50 * PS):
    edges = []
    for k in range(periods):
        edges += [start + k * period, start + k * period + high_time]
    return edges


# Edge moves

def shifted(edges, index, moves):
    changed = list(edges)
    for offset, move in enumerate(moves):
        changed[index + offset] += move
    return changed


def test_edge_moves_known_answer_rising():
    print("clock_path test: a rising edge moved 2.52 ps, the next two -1.08 and 0.05 ps")
    base = clock_edges()
    same = 12  # a rising edge
    reference = cm.edges(*clock_wave(base), VDD / 2)
    displaced = cm.edges(*clock_wave(shifted(base, same, [2.52 * PS, -1.08 * PS, 0.05 * PS])), VDD / 2)
    moves, noise, index = cm.edge_moves(reference, displaced, base[same] - 30 * PS, 1, 2 * PS)
    assert index == same
    assert moves == pytest.approx([2.52 * PS, -1.08 * PS, 0.05 * PS], abs=0.01 * PS)
    assert noise < 0.01 * PS


def test_edge_moves_falling_edge_skips_the_rise_before():
    print("clock_path test: a falling edge's move is not read from the rising edge before it")
    base = clock_edges()
    same = 13  # a falling edge
    reference = cm.edges(*clock_wave(base), VDD / 2)
    displaced = cm.edges(*clock_wave(shifted(base, same - 1, [0.3 * PS, 1.9 * PS, 0.4 * PS, -0.2 * PS])), VDD / 2)
    moves, _, index = cm.edge_moves(reference, displaced, base[same - 1] - 5 * PS, -1, 2 * PS)
    assert index == same
    assert moves == pytest.approx([1.9 * PS, 0.4 * PS, -0.2 * PS], abs=0.01 * PS)


def test_edge_moves_both_orders():
    print("clock_path test: swapping the runs negates every move")
    base = clock_edges()
    first = cm.edges(*clock_wave(base), VDD / 2)
    second = cm.edges(*clock_wave(shifted(base, 10, [2.0 * PS, -0.7 * PS, 0.3 * PS])), VDD / 2)
    forward, _, _ = cm.edge_moves(first, second, base[10] - 10 * PS, 1, 2 * PS)
    backward, _, _ = cm.edge_moves(second, first, base[10] - 10 * PS, 1, 2 * PS)
    assert forward == pytest.approx([-move for move in backward], abs=1e-16)
    assert forward[1] == pytest.approx(-0.7 * PS, abs=0.01 * PS)


def test_edge_moves_noise_floor_reported():
    print("clock_path test: a move before the shifted edge shows as the noise floor")
    base = clock_edges()
    reference = cm.edges(*clock_wave(base), VDD / 2)
    displaced = cm.edges(*clock_wave(shifted(shifted(base, 4, [0.15 * PS]), 10, [2 * PS])), VDD / 2)
    _, noise, _ = cm.edge_moves(reference, displaced, base[10] - 10 * PS, 1, 2 * PS)
    assert noise == pytest.approx(0.15 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("case", ["count", "direction", "still", "short", "sense"])
def test_edge_moves_refuses_bad_input(case):
    print(f"clock_path test: edge moves refuse input with a {case} fault")
    base = clock_edges()
    reference = cm.edges(*clock_wave(base), VDD / 2)
    displaced = cm.edges(*clock_wave(shifted(base, 10, [2 * PS])), VDD / 2)
    direction, at = 1, base[10] - 10 * PS
    if case == "count":
        displaced = displaced[:-1]
    elif case == "direction":
        displaced = [(time, -sense) for time, sense in displaced]
    elif case == "still":
        displaced = reference
    elif case == "short":
        at = base[-2] - 10 * PS
        displaced = cm.edges(*clock_wave(shifted(base, len(base) - 2, [2 * PS])), VDD / 2)
    elif case == "sense":
        direction = 0
    with pytest.raises(cm.ClockError):
        cm.edge_moves(reference, displaced, at, direction, 2 * PS)


# High-minus-low time and duty gain

def test_period_mismatch_known_answer_and_sign():
    print("clock_path test: 42 ps high and 38 ps low give +4 ps, the reverse -4 ps")
    longer = cm.edges(*clock_wave(clock_edges(high_time=42 * PS)), VDD / 2)
    shorter = cm.edges(*clock_wave(clock_edges(high_time=38 * PS)), VDD / 2)
    assert cm.period_mismatch(longer, 200 * PS, 2) == pytest.approx(4 * PS, abs=0.01 * PS)
    assert cm.period_mismatch(shorter, 200 * PS, 2) == pytest.approx(-4 * PS, abs=0.01 * PS)


def test_period_mismatch_refuses_short_or_broken_clocks():
    print("clock_path test: too few periods and a lost edge fail")
    clock = cm.edges(*clock_wave(clock_edges(periods=4)), VDD / 2)
    with pytest.raises(cm.ClockError):
        cm.period_mismatch(clock, 200 * PS, 3)
    broken = clock[:3] + clock[4:]
    with pytest.raises(cm.ClockError):
        cm.period_mismatch(broken, 0.0, 3)
    with pytest.raises(cm.ClockError):
        cm.period_mismatch(clock, 10e-9, 1)


def test_duty_gain_known_answer_both_ways():
    print("clock_path test: 4.6 ps out for 4 ps in is a gain of 1.15, either sign")
    assert cm.duty_gain(-0.5 * PS, 4.1 * PS, 0.0, 4 * PS) == pytest.approx(1.15)
    assert cm.duty_gain(-0.5 * PS, -5.1 * PS, 0.0, -4 * PS) == pytest.approx(1.15)
    assert cm.duty_gain(0.0, 8 * PS, 0.0, 4 * PS) == pytest.approx(2.0)
    with pytest.raises(cm.ClockError):
        cm.duty_gain(0.0, 1 * PS, 1 * PS, 1.1 * PS)


# Node swing

def test_rail_share_known_answer():
    print("clock_path test: peaks at 90 % and troughs at 3 % of VDD give 90 %")
    t, v = clock_wave(clock_edges(), high=0.9 * VDD, low=0.03 * VDD)
    assert cm.rail_share(t, v, VDD, 200 * PS, 900 * PS) == pytest.approx(0.90, abs=1e-3)
    t, v = clock_wave(clock_edges(), high=0.99 * VDD, low=0.08 * VDD)
    assert cm.rail_share(t, v, VDD, 200 * PS, 900 * PS) == pytest.approx(0.92, abs=1e-3)


def test_rail_share_reads_each_half_period():
    print("clock_path test: one low peak among full ones sets the share")
    t, v = clock_wave(clock_edges())
    dip = (t > 440 * PS) & (t < 500 * PS)
    v[dip] = np.minimum(v[dip], 0.8 * VDD)
    assert cm.rail_share(t, v, VDD, 200 * PS, 900 * PS) == pytest.approx(0.80, abs=1e-3)


def test_lowest_in_both_orders():
    print("clock_path test: the lowest node is found whatever the order")
    assert cm.lowest({"sp1": 0.93, "sn1": 0.87}) == ("sn1", 0.87)
    assert cm.lowest({"sn1": 0.87, "sp1": 0.93}) == ("sn1", 0.87)
    with pytest.raises(cm.ClockError):
        cm.lowest({})


def test_rail_share_refuses_a_still_node():
    print("clock_path test: a node that does not toggle fails")
    t = np.linspace(0, 1e-9, 2001)
    with pytest.raises(cm.ClockError):
        cm.rail_share(t, np.full_like(t, 0.6 * VDD), VDD, 200 * PS, 900 * PS)
    t, v = clock_wave(clock_edges())
    with pytest.raises(cm.ClockError):
        cm.rail_share(t, v, VDD, 5e-9, 6e-9)


# Inputs of the bench

def test_garbled_and_missing_waveforms_fail(tmp_path):
    print("clock_path test: a garbled or missing wrdata file fails")
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "clock_path_garbled.dat", ["v(ckp)", "v(ck)"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "none.dat", ["v(ck)"])


NETLIST = """
.subckt ckbuf CKP CKN CK CKB SP1 SP2 SN1 SN2 VDD VSS
N1 SP1U CKP VDD VDD pmos_lvt l=20n nfin=16
R1 SP1U SP1 3k
N2 SP1 CKP VSS VSS nmos_lvt l=20n nfin=12
N3 CK SP1 VSS VSS nmos_lvt l=20n nfin=4
.ends
.subckt dcc_trim TRIM0 SP1 SP2 SN1 SN2 VDD VSS
C1 SP1 SP1S0 50a
.ends
.subckt clkgen CKP CKN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CK CKB C2 C4 C8 WCK VDD VSS
xbuffer CKP CKN CK CKB SP1 SP2 SN1 SN2 VDD VSS ckbuf
xtrim TRIM0 SP1 SP2 SN1 SN2 VDD VSS dcc_trim
.ends
.subckt ck_delay CK CKB SWAP CKD CKBD SWAPB VDD VSS
N1 CKM CK VDD VDD pmos_lvt l=20n nfin=17
N2 CKD CKM VSS VSS nmos_lvt l=20n nfin=17
.ends
.subckt ffe_delay E O CK CKB SWAP PRE PREB MAIN MAINB POST POSTB DY DYB VDD VSS
XCKD CK CKB SWAP CKD CKBD SWAPB VDD VSS ck_delay
.ends
"""


def test_clock_nodes_name_the_top_level_nets():
    print("clock_path test: the checked nodes carry their top-level names")
    from benches import duty_measure as dm
    nodes = cp.clock_nodes(dm.read_subckts(NETLIST))
    assert nodes["xclk.xbuffer.sp1u"] == "ckbuf.sp1u"
    assert nodes["xclk.sp1"] in ("ckbuf.sp1", "dcc_trim.sp1")
    assert nodes["ck"] in ("ckbuf.ck", "ck_delay.ck")
    assert nodes["xdly.ckd"] == "ck_delay.ckd"
    assert nodes["xdly.xckd.ckm"] == "ck_delay.ckm"
    assert "ckp" not in nodes and "xdly.swapb" not in nodes and "xclk.xtrim.sp1s0" not in nodes


def test_clock_nodes_refuse_a_missing_cell():
    print("clock_path test: a netlist without ck_delay fails")
    from benches import duty_measure as dm
    text = NETLIST.replace("ck_delay", "other_delay")
    with pytest.raises(cp.BenchError):
        cp.clock_nodes(dm.read_subckts(text))
