"""Known answers for the driver bench's PRBS7 drive and bias ripple lines"""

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
