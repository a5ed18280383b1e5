"""Known answers for the driver bench's tap write lines"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import prbs  # noqa: E402

from ngspice_decks import figure, run  # noqa: E402

UI = 40e-12
START = 80e-12
EDGE = 5e-12
VB = 0.35


def bench_setting(name):
    found = re.findall(rf"(?m)^set {name} = (\d+)$", (ROOT / "benches" / "driver.sp").read_text())
    assert len(found) == 1, f"the bench sets {name} {len(found)} times"
    return int(found[0])


# Follow the bench's own schedule, one pattern period and a UI past the span
WRITE_SLOT = bench_setting("write_slot")
SPAN_UIS = bench_setting("span_uis")
WRITE_AT = START + WRITE_SLOT * UI
STOP = START + (WRITE_SLOT + SPAN_UIS + 128) * UI


def bench_lines(first, last):
    # Cut the bench's own lines from the one starting with first to the one starting with last
    lines = (ROOT / "benches" / "driver.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    stop = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return "\n".join(lines[start:stop + 1])


def pad_points(depth, length, scale=1.0, shift=0, depth_end=None):
    # Send PRBS7 through three taps, then shrink every UI inside the dip by depth
    # The data edges sit on the UI grid from START, so a dip of whole UIs ends on a UI edge.
    # With depth_end, the depth moves linearly from depth in the first UI of the dip to
    # depth_end in its last.
    slots = round((STOP - START) / UI)
    bits = np.array(prbs.prbs7_bits(slots + 2 + shift)[shift:])
    signs = 2 * bits - 1
    levels = 0.2 * signs[1:slots + 1] - 0.0125 * signs[2:slots + 2] - 0.1 * signs[:slots]
    starts = START + np.arange(slots) * UI
    inside = (starts >= WRITE_AT) & (starts < WRITE_AT + length)
    dip_uis = max(round(length / UI), 2)
    along = np.clip((starts - WRITE_AT) / (UI * (dip_uis - 1)), 0, 1)
    depths = depth + (0 if depth_end is None else depth_end - depth) * along
    levels = scale * levels * np.where(inside, 1 - depths, 1)
    points = ["0 0", f"{START:.6e} 0"]
    for begin, level in zip(starts, levels):
        points.append(f"{begin + EDGE:.6e} {level:.6f}")
        points.append(f"{begin + UI:.6e} {level:.6f}")
    return " ".join(points)


def code_step_deck(first, second, vb_points=None):
    settings = "\n".join([
        bench_lines("set write_slot", "set writes_unsettled = 0"),
        f"set write_at = {WRITE_AT:.6e}", f"set stop = {STOP:.6e}", f"set phase_from = {START + 8 * UI:.6e}"])
    measurement = bench_lines("  * Read the swing of each UI", "      set writes_unsettled = 1")
    measurement += "\n    end\n  end"
    report = bench_lines("if $writes_unsettled = 1", 'echo "code_step_vb_move_pct = ')
    # VB falls by 2 % for 1 ns after the write, and sits at 0.35 V in the last period
    vb = vb_points or (f"0 {VB} {WRITE_AT + 100e-12:.6e} {VB} {WRITE_AT + 110e-12:.6e} {0.98 * VB} "
                       f"{WRITE_AT + 1.1e-9:.6e} {0.98 * VB} {WRITE_AT + 1.11e-9:.6e} {VB}")
    deck = (CASES / "driver_code_step_pad.sp").read_text()
    for key, text in (("FIRST_POINTS", first), ("SECOND_POINTS", second), ("VB_POINTS", vb),
                      ("SETTINGS", settings), ("MEASUREMENT", measurement), ("REPORT", report)):
        assert key in deck
        deck = deck.replace(key, text)
    return deck


def test_pad_waveform_carries_its_dip():
    print("driver bench: known pad waveform, 20 % dip for 30 UIs")
    values = np.array(pad_points(0.2, 30 * UI).split()[5::2], dtype=float)
    first, last = 2 * WRITE_SLOT, 2 * (WRITE_SLOT + 30)
    inside = values[first:last]
    after = values[last:last + 2 * 127]
    np.testing.assert_allclose(np.abs(inside), 0.8 * np.abs(values[first + 2 * 127:last + 2 * 127]))
    assert np.min(np.abs(after)) > 0.05


def test_pad_waveform_moves_its_depth_along_the_dip():
    print("driver bench: known pad waveform, dip from 30 % to 10 % over 21 UIs")
    values = np.array(pad_points(0.3, 21 * UI, depth_end=0.1).split()[5::2], dtype=float)
    ratios = np.abs(values[2 * WRITE_SLOT:2 * (WRITE_SLOT + 21):2]) / np.abs(
        values[2 * (WRITE_SLOT + 127):2 * (WRITE_SLOT + 148):2])
    np.testing.assert_allclose(ratios, 0.7 + 0.01 * np.arange(21), atol=1e-5)


# Write 1 dips to 80 % for 1.2 ns and write 2 to 60 % for 0.6 ns, so halving or doubling the
# depth or the length would show, and both fit in the span
@pytest.mark.parametrize("first, second", [((0.2, 1.2e-9), (0.4, 0.6e-9)), ((0.4, 0.6e-9), (0.2, 1.2e-9))])
def test_code_step_lines_give_known_dip_and_settling(tmp_path, first, second):
    print(f"driver bench: tap writes with dips of {first} and {second} (depth, length)")
    log = run(tmp_path, code_step_deck(pad_points(*first), pad_points(*second)))
    worse_depth = max(first[0], second[0])
    worse_length = max(first[1], second[1])
    assert figure(log, "code_step_min_swing_pct") == pytest.approx(100 * (1 - worse_depth), abs=0.05)
    assert figure(log, "code_step_settle_ns") == pytest.approx(1e9 * worse_length, abs=0.002)
    assert figure(log, "code_step_vb_move_pct") == pytest.approx(2.0, abs=0.01)
    for write, (depth, length) in enumerate((first, second), start=1):
        assert figure(log, f"code_step_min_swing_pct_w{write}") == pytest.approx(100 * (1 - depth), abs=0.05)
        assert figure(log, f"code_step_settle_ns_w{write}") == pytest.approx(1e9 * length, abs=0.002)


def test_code_step_lines_read_no_dip_as_settled(tmp_path):
    print("driver bench: tap writes with no dip, the second at twice the swing")
    log = run(tmp_path, code_step_deck(pad_points(0, 0), pad_points(0, 0, scale=2)))
    assert figure(log, "code_step_min_swing_pct") == pytest.approx(100, abs=0.05)
    assert figure(log, "code_step_settle_ns") == 0


def test_code_step_lines_compare_each_ui_with_its_own_pattern_ui(tmp_path):
    # A waveform whose pattern does not repeat every 127 UIs reads as a wrong swing
    print("driver bench: tap writes with a pattern that is not PRBS7")
    rng = np.random.default_rng(7)
    slots = round((STOP - START) / UI)
    levels = rng.choice([-0.3, -0.1, 0.1, 0.3], slots)
    points = " ".join(["0 0", f"{START:.6e} 0"] + [f"{START + k * UI + EDGE:.6e} {level} {START + (k + 1) * UI:.6e} {level}"
                                                    for k, level in enumerate(levels)])
    log = run(tmp_path, code_step_deck(points, pad_points(0, 0)))
    assert figure(log, "code_step_min_swing_pct") < 50


# A dip that outlasts the span has no settling time, and its worst has none either
@pytest.mark.parametrize("late", [1, 2])
def test_code_step_lines_print_no_settling_for_a_dip_past_the_span(tmp_path, late):
    print(f"driver bench: tap writes with write {late} recovering from 70 % past the end of its span")
    recovering = pad_points(0.3, (SPAN_UIS + 40) * UI, depth_end=0.1)
    short = pad_points(0.4, 0.6e-9)
    log = run(tmp_path, code_step_deck(*((recovering, short) if late == 1 else (short, recovering))))
    other = 3 - late
    assert f"code_step_settle_ns_w{late} = unsettled" in log
    assert "code_step_settle_ns = unsettled" in log
    assert "still outside the band at the end of its span" in log
    with pytest.raises(AssertionError):
        figure(log, "code_step_settle_ns")
    # The first UI read is the dip's second, because the code edge falls in its first
    dip_uis = SPAN_UIS + 40
    assert figure(log, f"code_step_min_swing_pct_w{late}") == pytest.approx(70 + 20 / (dip_uis - 1), abs=0.05)
    assert figure(log, f"code_step_settle_ns_w{other}") == pytest.approx(0.6, abs=0.002)
    assert figure(log, "code_step_min_swing_pct") == pytest.approx(60, abs=0.05)


def test_code_step_lines_read_no_swing_from_a_dip_still_deepening(tmp_path):
    print("driver bench: tap writes with write 1 deepening from 95 % to 70 % past the end of its span")
    deepening = pad_points(0.05, (SPAN_UIS + 40) * UI, depth_end=0.3)
    log = run(tmp_path, code_step_deck(deepening, pad_points(0.4, 0.6e-9)))
    assert "code_step_min_swing_pct_w1 = unmeasured" in log
    assert "code_step_min_swing_pct = unmeasured" in log
    with pytest.raises(AssertionError):
        figure(log, "code_step_min_swing_pct")


def test_code_step_lines_fail_without_a_pad_side(tmp_path):
    print("driver bench: tap writes with TXN missing")
    deck = code_step_deck(pad_points(0.2, 1.2e-9), pad_points(0.4, 0.6e-9)).replace("vtxn TXN 0 0.5", "")
    with pytest.raises(AssertionError):
        run(tmp_path, deck)


def test_code_step_lines_fail_on_a_flat_pad(tmp_path):
    # The second write must not reuse the data phase that the first one found
    print("driver bench: tap writes with no data on the pad in the second write")
    flat = f"0 0.2 {STOP:.6e} 0.2"
    with pytest.raises(AssertionError) as failure:
        run(tmp_path, code_step_deck(pad_points(0.4, 0.6e-9), flat))
    assert "code_step_min_swing_pct = unmeasured" in str(failure.value)


def test_code_step_lines_print_no_figure_for_a_lost_final_level(tmp_path):
    print("driver bench: tap writes whose last pattern period is lost")
    lost = pad_points(0, 0).split()
    cut = STOP - 127 * UI - UI
    lost = " ".join(f"{time} {level if float(time) < cut else 0.0}" for time, level in zip(lost[::2], lost[1::2]))
    log = run(tmp_path, code_step_deck(pad_points(0.2, 1.2e-9), lost))
    assert "code_step_min_swing_pct = unmeasured" in log
    with pytest.raises(AssertionError):
        figure(log, "code_step_min_swing_pct")
