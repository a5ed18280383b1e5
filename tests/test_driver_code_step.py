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


# Follow the bench's own schedule, one UI past the span
WRITE_SLOT = bench_setting("write_slot")
SPAN_UIS = bench_setting("span_uis")
WRITE_AT = START + WRITE_SLOT * UI
READ_UNTIL = WRITE_AT + SPAN_UIS * UI
STOP = START + (WRITE_SLOT + SPAN_UIS + 1) * UI


def bench_lines(first, last):
    # Cut the bench's own lines from the one starting with first to the one starting with last
    lines = (ROOT / "benches" / "driver.sp").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    stop = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return "\n".join(lines[start:stop + 1])


def pad_points(depth, length, scale=1.0, shift=0, depth_end=None, old_scale=None):
    # Send PRBS7 through three taps, then shrink every UI inside the dip by depth
    # The data edges sit on the UI grid from START, so a dip of whole UIs ends on a UI edge.
    # With depth_end, the depth moves linearly from depth in the first UI of the dip to
    # depth_end in its last. With old_scale, the UIs before the write take that scale.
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
    if old_scale is not None:
        levels = np.where(starts < WRITE_AT, levels * old_scale / scale, levels)
    points = ["0 0", f"{START:.6e} 0"]
    for begin, level in zip(starts, levels):
        points.append(f"{begin + EDGE:.6e} {level:.6f}")
        points.append(f"{begin + UI:.6e} {level:.6f}")
    return " ".join(points)


def code_step_deck(first, second, references=None, vb_points=None):
    settings = "\n".join([
        bench_lines("set write_slot", "set writes_unsettled = 0"),
        f"set write_at = {WRITE_AT:.6e}", f"set read_until = {READ_UNTIL:.6e}", f"set stop = {STOP:.6e}",
        f"set phase_from = {START + 8 * UI:.6e}"])
    written = bench_lines("      * Keep the written pad on a 2 ps grid", "      set written_plot = $curplot")
    measurement = bench_lines("  * Read the swing of each UI", "      set writes_unsettled = 1")
    measurement += "\n    end\n  end"
    report = bench_lines("if $writes_unsettled = 1", 'echo "code_step_vb_move_pct = ')
    first_reference, second_reference = references or (pad_points(0, 0), pad_points(0, 0))
    # VB falls by 2 % for 1 ns after the write in the written runs, and sits at 0.35 V in the
    # reference runs
    vb = vb_points or (f"0 {VB} {WRITE_AT + 100e-12:.6e} {VB} {WRITE_AT + 110e-12:.6e} {0.98 * VB} "
                       f"{WRITE_AT + 1.1e-9:.6e} {0.98 * VB} {WRITE_AT + 1.11e-9:.6e} {VB}")
    deck = (CASES / "driver_code_step_pad.sp").read_text()
    for key, text in (("FIRST_POINTS", first), ("SECOND_POINTS", second),
                      ("FIRST_REFERENCE_POINTS", first_reference), ("SECOND_REFERENCE_POINTS", second_reference),
                      ("VB_POINTS", vb), ("VB_REFERENCE", str(VB)), ("SETTINGS", settings), ("WRITTEN_RUN", written),
                      ("MEASUREMENT", measurement), ("REPORT", report)):
        assert key in deck
        deck = deck.replace(key, text)
    return deck


def pad_levels(points):
    # Take one level a UI from the points of pad_points
    return np.array(points.split()[5::4], dtype=float)


def test_pad_waveform_carries_its_dip():
    print("driver bench: known pad waveform, 20 % dip for 30 UIs")
    dipped = pad_levels(pad_points(0.2, 30 * UI))
    plain = pad_levels(pad_points(0, 0))
    inside = slice(WRITE_SLOT, WRITE_SLOT + 30)
    np.testing.assert_allclose(dipped[inside], 0.8 * plain[inside])
    np.testing.assert_allclose(dipped[WRITE_SLOT + 30:], plain[WRITE_SLOT + 30:])
    np.testing.assert_allclose(dipped[:WRITE_SLOT], plain[:WRITE_SLOT])
    assert np.min(np.abs(plain)) > 0.05


def test_pad_waveform_moves_its_depth_along_the_dip():
    print("driver bench: known pad waveform, dip from 30 % to 10 % over 21 UIs, half swing before it")
    dipped = pad_levels(pad_points(0.3, 21 * UI, depth_end=0.1, old_scale=0.5))
    plain = pad_levels(pad_points(0, 0))
    ratios = dipped[WRITE_SLOT:WRITE_SLOT + 21] / plain[WRITE_SLOT:WRITE_SLOT + 21]
    np.testing.assert_allclose(ratios, 0.7 + 0.01 * np.arange(21), atol=1e-5)
    np.testing.assert_allclose(dipped[:WRITE_SLOT], 0.5 * plain[:WRITE_SLOT])


# Write 1 dips to 80 % for 1.2 ns and write 2 to 60 % for 0.6 ns, so halving or doubling the
# depth or the length would show, and both fit in the span. Each written run has half the
# swing before its write, which must not be read.
@pytest.mark.parametrize("first, second", [((0.2, 1.2e-9), (0.4, 0.6e-9)), ((0.4, 0.6e-9), (0.2, 1.2e-9))])
def test_code_step_lines_give_known_dip_and_settling(tmp_path, first, second):
    print(f"driver bench: tap writes with dips of {first} and {second} (depth, length)")
    log = run(tmp_path, code_step_deck(pad_points(*first, old_scale=0.5), pad_points(*second, old_scale=0.5)))
    worse_depth = max(first[0], second[0])
    worse_length = max(first[1], second[1])
    assert figure(log, "code_step_min_swing_pct") == pytest.approx(100 * (1 - worse_depth), abs=0.05)
    assert figure(log, "code_step_settle_ns") == pytest.approx(1e9 * worse_length, abs=0.002)
    assert figure(log, "code_step_vb_move_pct") == pytest.approx(2.0, abs=0.01)
    for write, (depth, length) in enumerate((first, second), start=1):
        assert figure(log, f"code_step_min_swing_pct_w{write}") == pytest.approx(100 * (1 - depth), abs=0.05)
        assert figure(log, f"code_step_settle_ns_w{write}") == pytest.approx(1e9 * length, abs=0.002)
        assert figure(log, f"code_step_vb_move_pct_w{write}") == pytest.approx(2.0, abs=0.01)


def test_code_step_lines_read_no_dip_as_settled(tmp_path):
    print("driver bench: tap writes with no dip, the second at twice the swing")
    double = pad_points(0, 0, scale=2)
    log = run(tmp_path, code_step_deck(pad_points(0, 0), double, references=(pad_points(0, 0), double)))
    assert figure(log, "code_step_min_swing_pct") == pytest.approx(100, abs=0.05)
    assert figure(log, "code_step_settle_ns") == 0


def test_code_step_lines_read_a_swing_that_differs_from_the_reference_as_a_dip(tmp_path):
    # A reference at twice the swing halves every UI read, and the dip takes 80 % of that
    print("driver bench: tap writes whose second reference has twice the swing")
    log = run(tmp_path, code_step_deck(pad_points(0, 0), pad_points(0.2, 1.2e-9),
                                       references=(pad_points(0, 0), pad_points(0, 0, scale=2))))
    assert figure(log, "code_step_min_swing_pct_w1") == pytest.approx(100, abs=0.05)
    assert figure(log, "code_step_min_swing_pct_w2") == pytest.approx(40, abs=0.05)
    assert "code_step_settle_ns_w2 = unsettled" in log


def test_code_step_lines_read_no_swing_from_a_dip_that_never_rises(tmp_path):
    print("driver bench: tap writes whose second reference has twice the swing and no dip")
    log = run(tmp_path, code_step_deck(pad_points(0, 0), pad_points(0, 0),
                                       references=(pad_points(0, 0), pad_points(0, 0, scale=2))))
    assert "has not risen from its lowest UI" in log
    assert "code_step_min_swing_pct_w2 = unmeasured" in log
    assert "code_step_min_swing_pct = unmeasured" in log


def test_code_step_lines_compare_each_ui_with_the_same_ui_of_the_reference(tmp_path):
    # Written UIs of random size with the reference's data edges read as a dip
    print("driver bench: tap writes whose written UIs have random sizes on the reference's data")
    rng = np.random.default_rng(7)
    plain = pad_points(0, 0).split()
    slots = round((STOP - START) / UI)
    sizes = np.concatenate([[1, 1], np.repeat(rng.choice([0.5, 1.5], slots), 2)])
    sizes[-4:] = 1
    points = " ".join(f"{time} {float(level) * size:.6f}" for time, level, size in zip(plain[::2], plain[1::2], sizes))
    log = run(tmp_path, code_step_deck(points, pad_points(0, 0)))
    assert figure(log, "code_step_min_swing_pct_w1") == pytest.approx(50, abs=0.05)
    assert figure(log, "code_step_min_swing_pct") == pytest.approx(50, abs=0.05)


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


def test_code_step_lines_fail_on_a_flat_reference(tmp_path):
    print("driver bench: tap writes with no data in the first reference run")
    flat = f"0 0.2 {STOP:.6e} 0.2"
    with pytest.raises(AssertionError) as failure:
        run(tmp_path, code_step_deck(pad_points(0.4, 0.6e-9), pad_points(0, 0), references=(flat, pad_points(0, 0))))
    assert "code_step_min_swing_pct = unmeasured" in str(failure.value)


def test_code_step_lines_read_no_swing_from_a_reference_out_of_phase(tmp_path):
    # Data late by half a UI would be read across its edges
    print("driver bench: tap writes whose second reference is half a UI late")
    late = " ".join(f"{float(time) + (UI / 2 if float(time) > 0 else 0):.6e} {level}"
                    for time, level in zip(pad_points(0, 0).split()[::2], pad_points(0, 0).split()[1::2]))
    log = run(tmp_path, code_step_deck(pad_points(0.2, 1.2e-9), pad_points(0, 0), references=(pad_points(0, 0), late)))
    assert "out of phase" in log
    assert "code_step_min_swing_pct_w2 = unmeasured" in log
    assert "code_step_min_swing_pct = unmeasured" in log


def test_code_step_lines_print_no_figure_for_a_lost_final_level(tmp_path):
    print("driver bench: tap writes whose second reference is lost halfway through the span")
    lost = pad_points(0, 0).split()
    cut = WRITE_AT + SPAN_UIS * UI / 2
    lost = " ".join(f"{time} {level if float(time) < cut else 0.0}" for time, level in zip(lost[::2], lost[1::2]))
    log = run(tmp_path, code_step_deck(pad_points(0.2, 1.2e-9), pad_points(0, 0), references=(pad_points(0, 0), lost)))
    assert "code_step_min_swing_pct = unmeasured" in log
    with pytest.raises(AssertionError):
        figure(log, "code_step_min_swing_pct")
