"""Known answers for the driver bench's PRBS7 drive, bias ripple, tail and common-mode lines"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import prbs  # noqa: E402

from ngspice_decks import figure, run  # noqa: E402

UI = 40e-12
START = 80e-12
SLOTS = 129
SUPPLY = 0.7
TAPS = (("pre", 0), ("main", 1), ("post", 2))


def bench_lines(first, last):
    # Cut the bench's own lines from the one starting with first to the one starting with last
    lines = (ROOT / "benches" / "driver.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    stop = next(i for i, line in enumerate(lines) if i >= start and line.startswith(last))
    return "\n".join(lines[start:stop + 1])


def drive_deck():
    sources = []
    nodes = []
    for tap, _ in TAPS:
        for part, level in (("a", SUPPLY), ("ab", 0), ("b", SUPPLY), ("bb", 0)):
            node = f"{tap}_{part}_drive".upper()
            sources.append(f"v{tap}_{part}_drive {node} 0 pwl(0p {level} 1160p {level})")
            sources.append(f"r{tap}_{part} {node} 0 1k")
            nodes.append(f"v({node})")
    clock = bench_lines("vckd CKD_DRIVE", "vckd CKD_DRIVE").replace("{vdd}", str(SUPPLY))
    block = bench_lines("let supply_v = @vbench[dc]", "tran 2p $stop 0 2p")
    return "\n".join(["PRBS7 drive of the driver bench", f"vbench VBENCH 0 {SUPPLY}", "rbench VBENCH 0 1k",
                      clock, "rckd CKD_DRIVE 0 1k", *sources, ".control", "set ui = 40e-12", "op", block,
                      "set wr_singlescale", "wrdata drive.txt v(CKD_DRIVE) " + " ".join(nodes),
                      ".endc", ".end", ""])


def test_prbs_drive_feeds_each_selector_as_latch_outputs(tmp_path):
    print("driver bench: PRBS7 drive of the selector inputs of PRE, MAIN and POST")
    run(tmp_path, drive_deck())
    data = np.loadtxt(tmp_path / "drive.txt")
    time = data[:, 0]
    assert time[-1] == pytest.approx(START + SLOTS * UI, abs=1e-12)
    starts = START + np.arange(SLOTS) * UI
    bits = np.array(prbs.prbs7_bits(127) + [0, 0])
    even = np.arange(SLOTS) % 2 == 0

    # Check that CKD is high in the even slots and crosses mid-rail at the slot edges
    clock = data[:, 1]
    np.testing.assert_array_equal(np.interp(starts + UI / 2, time, clock) > SUPPLY / 2, even)
    np.testing.assert_allclose(np.interp(starts[:8], time, clock), SUPPLY / 2, atol=0.01)

    # Each source is the complement of its input, because the latch output inverter turns it over
    for index, (tap, lag) in enumerate(TAPS):
        stream = np.concatenate([np.zeros(lag), bits[:SLOTS - lag]])
        columns = {part: data[:, 2 + 4 * index + offset] for offset, part in enumerate(("a", "ab", "b", "bb"))}
        for part in ("a", "b"):
            np.testing.assert_allclose(columns[part] + columns[part + "b"], SUPPLY, atol=1e-6)

        # The selected input holds the slot's bit from a quarter UI before the slot to its end
        for at in (starts - UI / 4, starts + UI / 2, starts + UI):
            selected = np.where(even, np.interp(at, time, columns["a"]), np.interp(at, time, columns["b"]))
            np.testing.assert_allclose(selected, SUPPLY * (1 - stream), atol=1e-6, err_msg=f"{tap} tap")

    # The taps differ, so a swapped lag would not pass
    assert bits[:20].tolist() != np.concatenate([[0], bits[:19]]).tolist()


def ripple_deck(main_gate, post_gate, with_post=True):
    settled = START + 16 * UI
    stop = START + SLOTS * UI
    block = bench_lines("meas tran vb_high max v(xdut.vb)", "let gate_ui_ripple = ")
    post_instance = "xtail_post3 post_gate" if with_post else ""
    return "\n".join([
        "bias ripple lines of the driver bench",
        ".subckt main_gate", f"vgate gate 0 pwl({main_gate})", "rgate gate 0 1k", ".ends",
        ".subckt post_gate", f"vgate gate 0 pwl({post_gate})", "rgate gate 0 1k", ".ends",
        ".subckt driver_stub",
        # VB steps by 50 mV before the window opens, then ripples by 3 mV inside it
        "vvb vb 0 pwl(0 0.35 300p 0.35 310p 0.40 500p 0.40 510p 0.35 1500p 0.35 1600p 0.353 1700p 0.35)",
        "rvb vb 0 1k", "xtail_main4 main_gate", post_instance, ".ends",
        "xdut driver_stub",
        ".control", "set ui = 40e-12", f"set settled = {settled:.6e}", f"set stop = {stop:.6e}",
        "tran 2p $stop 0 2p", block,
        'echo "vb_ripple_mv = $vb_ripple"', 'echo "tail_gate_ripple_mv = $gate_ripple"',
        'echo "tail_gate_ripple_ui_mv = $&gate_ui_ripple"',
        ".endc", ".end", ""])


# A 20 mV spike of 4 ps averages to 1 mV over a UI, and a 0.6 mV step held for 200 ps stays
# 0.6 mV, so a mean over two UIs would come out at 0.6 mV instead of 1 mV
SPIKE = "0 0.35 2000p 0.35 2002p 0.37 2004p 0.35 5300p 0.35"
STEP = "0 0.35 3000p 0.35 3002p 0.3506 3202p 0.3506 3204p 0.35 5300p 0.35"


@pytest.mark.parametrize("main_gate, post_gate", [(SPIKE, STEP), (STEP, SPIKE)])
def test_ripple_lines_give_known_peak_and_ui_mean(tmp_path, main_gate, post_gate):
    print("driver bench: ripple of known VB and tail gate waveforms")
    log = run(tmp_path, ripple_deck(main_gate, post_gate))
    assert figure(log, "vb_ripple_mv") == pytest.approx(3.0, abs=0.01)
    assert figure(log, "tail_gate_ripple_mv") == pytest.approx(20.0, abs=0.05)
    assert figure(log, "tail_gate_ripple_ui_mv") == pytest.approx(1.0, abs=0.02)


def test_ripple_lines_fail_without_a_tail_gate(tmp_path):
    print("driver bench: ripple lines with the post tail gate missing")
    with pytest.raises(AssertionError):
        run(tmp_path, ripple_deck(SPIKE, STEP, with_post=False))


def prbs_tail_deck(tails, pad_p, pad_n):
    settled = START + 16 * UI
    stop = START + SLOTS * UI
    block = bench_lines("* Read the lowest common source of the three taps", "set common_ripple = $&common_ripple")
    sources = [f"v{node} {node} 0 pwl({wave})\nr{node} {node} 0 1k" for node, wave in tails.items()]
    return "\n".join([
        "PRBS7 tail and common-mode lines of the driver bench",
        ".subckt driver_stub", *sources, ".ends",
        "xdut driver_stub",
        f"vtxp txp 0 pwl({pad_p})", "rtxp txp 0 1k",
        f"vtxn txn 0 pwl({pad_n})", "rtxn txn 0 1k",
        ".control", "set ui = 40e-12", f"set settled = {settled:.6e}", f"set stop = {stop:.6e}",
        "tran 2p $stop 0 2p", block,
        'echo "vtail_prbs_min_v = $tail_prbs"', 'echo "cm_ripple_mvpp = $common_ripple"',
        ".endc", ".end", ""])


# Each tail dips to 0.1 V before UI 16, which the window must leave out
QUIET_TAIL = "0 0.3 300p 0.3 302p 0.1 304p 0.3 5300p 0.3"


def tail_dip(level, at_ps):
    return f"0 0.3 300p 0.3 302p 0.1 304p 0.3 {at_ps}p 0.3 {at_ps + 2}p {level} {at_ps + 4}p 0.3 5300p 0.3"


# The pads swing 0.2 V apart, which cancels in their mean, and both rise together by 50 mV before
# UI 16 and by 30 mV for 20 ps inside it. A difference in place of the mean would give about 200 mV,
# and a sum without the half 60 mV.
PAD_P = "0 0.6 400p 0.6 402p 0.65 500p 0.65 502p 0.6 1000p 0.6 1002p 0.7 2000p 0.7 2002p 0.73 2022p 0.73 2024p 0.7 3000p 0.7 3002p 0.6 5300p 0.6"
# The mirror of PAD_P about 0.6 V has a fixed mean, and half their difference would give about 130 mV
PAD_P_MIRROR = "0 0.6 400p 0.6 402p 0.55 500p 0.55 502p 0.6 1000p 0.6 1002p 0.5 2000p 0.5 2002p 0.47 2022p 0.47 2024p 0.5 3000p 0.5 3002p 0.6 5300p 0.6"
PAD_N = "0 0.6 400p 0.6 402p 0.65 500p 0.65 502p 0.6 1000p 0.6 1002p 0.5 2000p 0.5 2002p 0.53 2022p 0.53 2024p 0.5 3000p 0.5 3002p 0.6 5300p 0.6"


@pytest.mark.parametrize("tails, lowest", [
    ({"tail_main": tail_dip(0.18, 1500), "tail_post": tail_dip(0.24, 3000), "tail_pre": QUIET_TAIL}, 0.18),
    ({"tail_main": tail_dip(0.24, 1500), "tail_post": tail_dip(0.18, 3000), "tail_pre": QUIET_TAIL}, 0.18),
    ({"tail_main": tail_dip(0.24, 1500), "tail_post": QUIET_TAIL, "tail_pre": tail_dip(0.21, 4000)}, 0.21),
])
def test_prbs_tail_and_common_mode_lines_give_known_answers(tmp_path, tails, lowest):
    print(f"driver bench: PRBS7 tail minimum of known dips, lowest {lowest} V, and a 30 mV common-mode step")
    log = run(tmp_path, prbs_tail_deck(tails, PAD_P, PAD_N))
    assert figure(log, "vtail_prbs_min_v") == pytest.approx(lowest, abs=1e-4)
    assert figure(log, "cm_ripple_mvpp") == pytest.approx(30.0, abs=0.05)


def test_common_mode_line_ignores_a_differential_swing(tmp_path):
    print("driver bench: common-mode ripple of pads that swing apart with a fixed mean")
    tails = {"tail_main": QUIET_TAIL, "tail_post": QUIET_TAIL, "tail_pre": QUIET_TAIL}
    log = run(tmp_path, prbs_tail_deck(tails, PAD_P, PAD_P_MIRROR))
    assert figure(log, "vtail_prbs_min_v") == pytest.approx(0.3, abs=1e-4)
    assert figure(log, "cm_ripple_mvpp") == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("missing", ["tail_pre", "txn"])
def test_prbs_tail_and_common_mode_lines_fail_without_a_node(tmp_path, missing):
    print(f"driver bench: PRBS7 tail and common-mode lines with {missing} missing")
    tails = {"tail_main": tail_dip(0.18, 1500), "tail_post": QUIET_TAIL, "tail_pre": QUIET_TAIL}
    deck = prbs_tail_deck({node: wave for node, wave in tails.items() if node != missing}, PAD_P, PAD_N)
    if missing == "txn":
        deck = deck.replace(f"vtxn txn 0 pwl({PAD_N})\nrtxn txn 0 1k\n", "")
    with pytest.raises(AssertionError):
        run(tmp_path, deck)
