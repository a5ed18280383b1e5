"""Model bench measurements, files and binary"""

import math
import re

import numpy as np
import pytest
from scipy.special import erfcinv

from benches import model_bench
from benches.cores import run_simulation

ROOT = model_bench.ROOT

PHASES = model_bench.PHASES
STEP = model_bench.STEP
UI = model_bench.UI

# Stop a runaway model binary or line deck, each of which takes at most about 6 CPU s here
SIMULATION_CPU_S = 120


def triangle_eye(swing, closure, bits):
    # Each bit peaks at the middle phase and falls linearly to the UI edges; half the ones
    # and zeros are half as large again, so the inner eye is set by the smaller ones.
    tau = (np.arange(PHASES) - PHASES // 2) / PHASES
    rows = []
    for index, bit in enumerate(bits):
        scale = 1.5 if index % 3 == 0 else 1.0
        shape = swing * scale * (1 - 2 * np.abs(tau)) - closure
        rows.append(shape if bit else -shape)
    return np.array(rows)


def alternating(count):
    return np.arange(count, dtype=np.int8) % 2


def test_eye_height_and_width_of_a_known_eye():
    print("eye of a triangle with a known closure")
    bits = alternating(130)
    eye = model_bench.eye_from_samples(triangle_eye(0.1, 0.01125, bits), bits)
    assert eye.height == pytest.approx(2 * (0.1 - 0.01125), abs=1e-9)
    assert eye.width_ui == pytest.approx(1 - 0.1125, abs=1e-9)
    assert eye.phase == PHASES // 2
    assert eye.left == pytest.approx(2.25)
    assert eye.right == pytest.approx(37.75)


def test_eye_of_inverted_bits_is_closed():
    print("eye with the bits inverted")
    bits = alternating(130)
    eye = model_bench.eye_from_samples(triangle_eye(0.1, 0.0, bits), 1 - bits)
    assert eye.height == pytest.approx(0.0, abs=1e-12)
    assert eye.width_ui == 0


@pytest.mark.parametrize("worst_first", [True, False])
def test_eye_takes_the_worst_bit_in_either_order(worst_first):
    print(f"worst one and zero {'first' if worst_first else 'last'}")
    bits = alternating(140)
    samples = np.where(bits[:, None] == 1, 0.05, -0.05) * np.ones((1, PHASES))
    low, high = (0, 1) if worst_first else (bits.size - 2, bits.size - 1)
    ones = low if bits[low] == 1 else high
    zeros = high if ones == low else low
    samples[ones] = 0.02
    samples[zeros] = -0.03
    eye = model_bench.eye_from_samples(samples, bits)
    assert eye.height == pytest.approx(0.05)


@pytest.mark.parametrize("bad", ["short", "not_bits", "nan", "one_level"])
def test_eye_refuses_bad_input(bad):
    print(f"eye input: {bad}")
    bits = alternating(130)
    samples = triangle_eye(0.1, 0.0, bits)
    if bad == "short":
        samples = samples[:-1]
    elif bad == "not_bits":
        bits = bits * 2
    elif bad == "nan":
        samples[3, 4] = math.nan
    else:
        bits = np.ones_like(bits)
    with pytest.raises(ValueError):
        model_bench.eye_from_samples(samples, bits)


def gaussian_jitter_width(jitter):
    # A triangle eye crosses zero at the UI edges with a constant slope, so a Gaussian
    # edge of sigma jitter leaves the target rate at Q^-1(target) sigma inside each edge.
    reach = math.sqrt(2) * erfcinv(2 * model_bench.TARGET_BER) * jitter
    return 1 - 2 * reach / UI


def test_bathtub_of_gaussian_jitter():
    print("bathtub of 1 ps rms jitter on a triangle eye")
    bits = alternating(128)
    waveform = triangle_eye(0.1, 0.0, bits).reshape(-1)
    ber = model_bench.ber_profile(waveform, bits, PHASES, 1e-9, 1e-12, STEP)
    width = model_bench.bathtub_width(ber, model_bench.TARGET_BER)
    assert width == pytest.approx(gaussian_jitter_width(1e-12), abs=0.01)
    assert width == pytest.approx(0.648, abs=0.01)

    # Doubling the jitter must move the width by the same reach again
    ber = model_bench.ber_profile(waveform, bits, PHASES, 1e-9, 2e-12, STEP)
    assert model_bench.bathtub_width(ber, model_bench.TARGET_BER) == pytest.approx(
        gaussian_jitter_width(2e-12), abs=0.01)


@pytest.mark.parametrize("ratio, open_eye", [(8.0, True), (6.0, False)])
def test_bathtub_of_gaussian_noise(ratio, open_eye):
    print(f"bathtub of flat levels {ratio} sigma from the threshold")
    bits = alternating(128)
    waveform = np.repeat(np.where(bits == 1, 1.0, -1.0), PHASES) * 8e-3
    ber = model_bench.ber_profile(waveform, bits, PHASES, 8e-3 / ratio, 0.0, STEP)
    assert ber[PHASES // 2] == pytest.approx(0.5 * math.erfc(ratio / math.sqrt(2)), rel=1e-6)
    width = model_bench.bathtub_width(ber, model_bench.TARGET_BER)
    assert (width > 0.9) if open_eye else (width == 0)


def test_bathtub_refuses_bad_input():
    print("bathtub inputs")
    bits = alternating(128)
    waveform = triangle_eye(0.1, 0.0, bits).reshape(-1)
    with pytest.raises(ValueError):
        model_bench.ber_profile(waveform[:-1], bits, PHASES, 1e-3, 0, STEP)
    with pytest.raises(ValueError):
        model_bench.ber_profile(waveform, bits, PHASES, 0, 0, STEP)
    with pytest.raises(ValueError):
        model_bench.bathtub_width(np.array([1e-3, math.nan]), 1e-12)


def model_log(extra=(), drop=None):
    lines = ["model: note corner tt", "model: eye_height_mv = 52.5", "model: eye_width_ui = 0.8",
             "model: pre_code = 1", "model: main_code = 21", "model: post_code = 9",
             "model: ui_mismatch_ps = 0.1", "model: trim_code = 64", "model: lock_code_clear = 63",
             "model: lock_code_set = 65", "model: bits = 300",
             "model: setting 0 pre 0 main 22 post 10 eye_mv = 48.0 eye_width_ui = 0.71", *extra, "model: done"]
    return "\n".join(line for line in lines if line != drop) + "\n"


def test_model_output_is_read():
    print("model output")
    figures, eyes, widths = model_bench.read_model_output(model_log(), [{"pre": 0, "main": 22, "post": 10}])
    assert figures["eye_height_mv"] == 52.5 and figures["eye_width_ui"] == 0.8
    assert figures["main_code"] == 21
    assert eyes == [48.0] and widths == [0.71]


def test_model_output_keeps_each_setting_with_its_own_eye():
    print("model output: two settings printed in reverse order")
    lines = ["model: setting 1 pre 2 main 20 post 8 eye_mv = 30.5 eye_width_ui = 0.62",
             "model: setting 0 pre 0 main 22 post 10 eye_mv = 48.0 eye_width_ui = 0.71"]
    text = model_log().replace("model: setting 0 pre 0 main 22 post 10 eye_mv = 48.0 eye_width_ui = 0.71",
                               "\n".join(lines))
    settings = [{"pre": 0, "main": 22, "post": 10}, {"pre": 2, "main": 20, "post": 8}]
    _, eyes, widths = model_bench.read_model_output(text, settings)
    assert eyes == [48.0, 30.5] and widths == [0.71, 0.62]


@pytest.mark.parametrize("case", ["unfinished", "garbled", "not_a_number", "no_eye", "no_lock_code", "no_setting",
                                  "wrong_codes", "no_setting_width", "garbled_setting_width"])
def test_model_output_refuses_bad_logs(case):
    print(f"model output: {case}")
    settings = [{"pre": 0, "main": 22, "post": 10}]
    text = model_log()
    if case == "unfinished":
        text = model_log(drop="model: done")
    elif case == "garbled":
        text = model_log(extra=["model: eye height 3"])
    elif case == "not_a_number":
        text = text.replace("= 52.5", "= fifty")
    elif case == "no_eye":
        text = model_log(drop="model: eye_height_mv = 52.5")
    elif case == "no_lock_code":
        text = model_log(drop="model: lock_code_set = 65")
    elif case == "no_setting":
        settings = settings + [{"pre": 2, "main": 20, "post": 8}]
    elif case == "no_setting_width":
        text = text.replace(" eye_width_ui = 0.71", "")
    elif case == "garbled_setting_width":
        text = text.replace("eye_width_ui = 0.71", "eye_width_ui = wide")
    else:
        settings = [{"pre": 1, "main": 22, "post": 10}]
    with pytest.raises(model_bench.ModelError):
        model_bench.read_model_output(text, settings)


def test_samples_file_is_read_and_checked(tmp_path):
    print("samples file")
    path = tmp_path / "samples.txt"
    rows = [f"{n % 2} " + " ".join(["0.01"] * PHASES) for n in range(130)]
    path.write_text("\n".join(rows) + "\n")
    bits, samples = model_bench.read_samples(path, PHASES)
    assert bits.size == 130 and samples.shape == (130, PHASES)

    with pytest.raises(model_bench.ModelError):
        model_bench.read_samples(tmp_path / "missing.txt", PHASES)
    path.write_text("\n".join(rows[:100]) + "\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_samples(path, PHASES)
    path.write_text("\n".join(rows[:-1] + ["1 0.01 x"]) + "\n")
    with pytest.raises(model_bench.ModelError):
        model_bench.read_samples(path, PHASES)


# The model binary, built by make


def synthetic_parameters(height_per_amp):
    # Main is a triangle two UIs wide, pre and post small negative triangles a UI either side
    length = 8 * PHASES
    index = np.arange(length)
    cursor = 4 * PHASES
    triangle = np.maximum(0.0, 1 - np.abs(index - cursor) / PHASES)
    pulses = {"main": height_per_amp * triangle,
              "pre": -0.1 * height_per_amp * np.maximum(0.0, 1 - np.abs(index - cursor - PHASES) / PHASES),
              "post": -0.1 * height_per_amp * np.maximum(0.0, 1 - np.abs(index - cursor + PHASES) / PHASES)}
    currents = {tap: [0.25e-3 * code for code in range(2 ** model_bench.TAP_BITS[tap])] for tap in model_bench.TAPS}
    return {"corner": "tt", "pulse": pulses, "run_ui": 1, "lone_shift": {tap: 0.0 for tap in model_bench.TAPS},
            "current": currents,
            "duty": {"step_ps": 0.01, "nominal_mismatch_ps": 0.0, "skew_ps": 0.0, "offset_ps": 0.0},
            "settings": [{"pre": 0, "main": 31, "post": 0}, {"pre": 0, "main": 16, "post": 0}]}


def run_binary(folder):
    binary = model_bench.MODEL_BINARY
    assert binary.is_file(), f"{binary} is missing: run make model first"
    return run_simulation([str(binary), "+parameters=model.parameters", "+samples=samples.txt"], SIMULATION_CPU_S,
                          cwd=folder, capture_output=True, text=True)


def test_model_binary_finds_the_known_eye(tmp_path):
    print("model binary on a synthetic triangle pulse")
    parameters = synthetic_parameters(10.0)
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, eyes, _ = model_bench.read_model_output(result.stdout, parameters["settings"])

    # No ISI at the cursor, so the eye is twice the main swing; pre and post only close it
    assert figures["pre_code"] == 0 and figures["post_code"] == 0 and figures["main_code"] == 31
    assert figures["eye_height_mv"] == pytest.approx(2 * 10.0 * 31 * 0.25e-3 * 1e3, rel=1e-3)
    assert eyes[1] == pytest.approx(2 * 10.0 * 16 * 0.25e-3 * 1e3, rel=1e-3)
    bits, samples = model_bench.read_samples(tmp_path / "samples.txt", PHASES)
    assert bits.size >= 127


def skewed_eye(post_tail, pre_tail):
    # Worst-case inner height of a triangle pulse with tails a UI late (a) and a UI early (b):
    # 2((1 - a - b) - 2d(1 - a)) for d > 0 and 2((1 - a - b) + 2d(1 - b)) for d < 0, in UI of d
    peak = 1 - post_tail - pre_tail
    return 2 * peak, peak / (2 * (1 - post_tail)) + peak / (2 * (1 - pre_tail))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_model_binary_prints_each_setting_with_its_own_eye_width(tmp_path, order):
    # The main pulse has a tail of half its peak a UI late and a quarter a UI early. A post tap
    # at the cursor cancels code/16 of the late tail, so post 4 leaves a quarter of it.
    print(f"model binary: eye widths of two settings in the order {order}")
    parameters = synthetic_parameters(10.0)
    index = np.arange(8 * PHASES)
    cursor = 4 * PHASES

    def triangle(centre):
        return np.maximum(0.0, 1 - np.abs(index - centre) / PHASES)

    parameters["pulse"]["main"] = 10.0 * (triangle(cursor) + 0.5 * triangle(cursor + PHASES)
                                          + 0.25 * triangle(cursor - PHASES))
    parameters["pulse"]["post"] = -10.0 * triangle(cursor)
    swing_mv = 10.0 * 16 * 0.25e-3 * 1e3
    known = [({"pre": 0, "main": 16, "post": 0}, *skewed_eye(0.5, 0.25)),
             ({"pre": 0, "main": 16, "post": 4}, *skewed_eye(0.25, 0.25))]
    known = [known[k] for k in order]
    parameters["settings"] = [setting for setting, _, _ in known]
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    _, eyes, widths = model_bench.read_model_output(result.stdout, parameters["settings"])
    assert eyes == pytest.approx([height * swing_mv for _, height, _ in known], rel=1e-3)
    assert widths == pytest.approx([width for _, _, width in known], abs=0.005)


def runs_of(pulses, run_ui):
    # A run of run_ui ones is the sum of run_ui one-UI pulses a UI apart
    runs = {}
    for tap, pulse in pulses.items():
        run = np.zeros(pulse.size + run_ui * PHASES)
        for shift in range(run_ui):
            run[shift * PHASES:shift * PHASES + pulse.size] += pulse
        runs[tap] = run
    return runs


@pytest.mark.parametrize("run_ui", [2, 8])
def test_model_binary_takes_the_step_from_runs(tmp_path, run_ui):
    print(f"model binary on runs of {run_ui} UI of the synthetic triangle pulse")
    parameters = synthetic_parameters(10.0)
    parameters["pulse"] = runs_of(parameters["pulse"], run_ui)
    parameters["run_ui"] = run_ui
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, eyes, _ = model_bench.read_model_output(result.stdout, parameters["settings"])
    assert figures["main_code"] == 31 and figures["pre_code"] == 0 and figures["post_code"] == 0
    assert figures["eye_height_mv"] == pytest.approx(2 * 10.0 * 31 * 0.25e-3 * 1e3, rel=1e-3)
    assert eyes[1] == pytest.approx(2 * 10.0 * 16 * 0.25e-3 * 1e3, rel=1e-3)


def test_model_binary_reads_runs_at_their_own_length(tmp_path):
    print("model binary on runs of 4 UI announced as runs of 2 UI")
    parameters = synthetic_parameters(10.0)
    parameters["pulse"] = runs_of(parameters["pulse"], 4)
    parameters["run_ui"] = 2
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, _, _ = model_bench.read_model_output(result.stdout, parameters["settings"])
    assert abs(figures["eye_height_mv"] - 2 * 10.0 * 31 * 0.25e-3 * 1e3) > 10


@pytest.mark.parametrize("shift_ps, ratio", [(-5.0, 0.75), (-10.0, 0.5)])
def test_model_binary_moves_the_edge_after_a_lone_bit(tmp_path, shift_ps, ratio):
    # With the triangle pulse, a lone bit after a settled run whose falling edge comes early
    # by d reaches 1 - 2d/UI of the swing at best, and every other pattern reaches more there
    print(f"model binary with the main edge after a lone bit moved by {shift_ps} ps")
    parameters = synthetic_parameters(10.0)
    parameters["lone_shift"]["main"] = shift_ps * 1e-12
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, eyes, _ = model_bench.read_model_output(result.stdout, parameters["settings"])
    assert figures["main_code"] == 31
    assert figures["eye_height_mv"] == pytest.approx(ratio * 2 * 10.0 * 31 * 0.25e-3 * 1e3, rel=1e-3)
    assert eyes[1] == pytest.approx(ratio * 2 * 10.0 * 16 * 0.25e-3 * 1e3, rel=1e-3)


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "falling_current", "no_run", "long_run",
                                  "zero_run", "no_shift", "large_shift"])
def test_model_binary_refuses_bad_parameters(tmp_path, case):
    print(f"model binary with a {case} parameter file")
    parameters = synthetic_parameters(10.0)
    if case == "falling_current":
        parameters["current"]["post"][5] = parameters["current"]["post"][4]
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    path = tmp_path / "model.parameters"
    text = path.read_text()
    if case == "missing":
        path.unlink()
    elif case == "truncated":
        path.write_text(text[: len(text) // 2])
    elif case == "garbled":
        path.write_text(text.replace("current main 32 0.000000e+00", "current main 32 zero"))
    elif case == "no_run":
        path.write_text(text.replace("run_ui 1\n", ""))
    elif case == "long_run":
        path.write_text(text.replace("run_ui 1\n", "run_ui 7\n"))
    elif case == "zero_run":
        path.write_text(text.replace("run_ui 1\n", "run_ui 0\n"))
    elif case == "no_shift":
        path.write_text(text.replace("lone_shift post 0\n", ""))
    elif case == "large_shift":
        path.write_text(text.replace("lone_shift post 0\n", "lone_shift post -11\n"))
    result = run_binary(tmp_path)
    assert result.returncode != 0
    assert "model: done" not in result.stdout


def test_model_binary_agrees_with_itself_on_a_long_delay(tmp_path):
    print("model binary with the main cursor 42 UI after its edge, behind a 1 % slope from 2 UI")
    parameters = synthetic_parameters(10.0)
    index = np.arange(60 * PHASES)
    cursor = 42 * PHASES
    triangle = np.maximum(0.0, 1 - np.abs(index - cursor) / PHASES)
    slope = np.where((index > 2 * PHASES) & (index < cursor - PHASES), 0.01, 0.0)
    parameters["pulse"] = {"main": 10.0 * (triangle + slope),
                           "pre": -1.0 * np.maximum(0.0, 1 - np.abs(index - cursor - PHASES) / PHASES),
                           "post": -1.0 * np.maximum(0.0, 1 - np.abs(index - cursor + PHASES) / PHASES)}
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, _, _ = model_bench.read_model_output(result.stdout, parameters["settings"])
    assert figures["main_code"] > 0

    # The bit record must reach 42 UI and three bits past the last eye bit
    assert 127 <= figures["bits"] <= 416 - 61 - 42 - 3
    departure = re.search(r"departs from the superposition by (\S+) V", result.stdout)
    assert departure and float(departure.group(1)) < 1e-6


def test_model_binary_refuses_a_record_cut_on_its_tail(tmp_path):
    print("model binary with a main pulse that ends on 0.5 % of its peak")
    parameters = synthetic_parameters(10.0)
    main = parameters["pulse"]["main"].copy()
    main[-2 * PHASES:] = 0.005 * 10.0
    parameters["pulse"]["main"] = main
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode != 0
    assert "tail fraction" in result.stdout + result.stderr


# Block simulation outputs


def unit_current(code):
    return 1e-4 + 0.25e-3 * code * (1 - 0.002 * code)


def write_currents(folder, drop=None, garble=None, flat=None, descending=None, missing=None):
    # Every point of the Gray walk, with the drawn current of each code on its own points and
    # the mean of the two codes on the points between them
    steps = model_bench.CURRENT_SUBSTEPS
    for tap in model_bench.TAPS:
        codes = 2 ** model_bench.TAP_BITS[tap]
        rows = []
        for point in range((codes - 1) * steps + 1):
            index, fraction = divmod(point, steps)
            now = unit_current(model_bench.gray_code(index))
            drawn = now if not fraction else (now + unit_current(model_bench.gray_code(index + 1))) / 2
            rows.append(f"{point:.6e} {drawn:.6e}")
        if tap == descending:
            rows.reverse()
        if tap == drop:
            continue
        if tap == garble:
            rows[3 * steps] = f"{3 * steps:.6e} nan-ish"
        if tap == flat:
            rows[5 * steps] = rows[4 * steps]
        if tap == missing:
            del rows[2 * steps]
        (folder / f"current_{tap}.dat").write_text("v-sweep drawn\n" + "\n".join(rows) + "\n")


def test_current_table_is_read(tmp_path):
    print("tail current tables from the Gray walk, the main one swept downwards")
    write_currents(tmp_path, descending="main")
    tables = {tap: model_bench.current_table(tmp_path, tap) for tap in model_bench.TAPS}
    assert tables["main"][0] == 0
    assert tables["main"][31] == pytest.approx(0.25e-3 * 31 * (1 - 0.002 * 31))
    assert tables["main"][1] == pytest.approx(0.25e-3 * (1 - 0.002))
    assert tables["post"][8] == pytest.approx(0.25e-3 * 8 * (1 - 0.002 * 8))
    assert len(tables["pre"]) == 8 and len(tables["post"]) == 16


@pytest.mark.parametrize("case", ["drop", "garble", "flat", "missing"])
def test_current_table_refuses_bad_sweeps(tmp_path, case):
    print(f"tail current table: {case}")
    write_currents(tmp_path, **{case: "post"})
    with pytest.raises(model_bench.ModelError):
        model_bench.current_table(tmp_path, "post")


def walk_levels(tap, point):
    # Evaluate each bit's B-source expression at one point of the sweep
    name = f"{tap}_select"
    levels = []
    for bit in range(model_bench.TAP_BITS[tap]):
        expression = model_bench.walk_bit(name, bit).replace(f"v({name})", repr(float(point)))
        levels.append(eval(expression.replace("floor", "math.floor"), {"math": math}))
    return np.array(levels)


@pytest.mark.parametrize("tap", ["pre", "post"])
def test_gray_walk_lands_on_every_code_and_moves_one_bit_at_a_time(tap):
    print(f"{tap} code bits along the Gray walk of its current sweep")
    steps = model_bench.CURRENT_SUBSTEPS
    low, high = model_bench.CURRENT_RAMP
    bits = model_bench.TAP_BITS[tap]
    codes = 2 ** bits
    seen = set()
    previous = None
    for point in range((codes - 1) * steps + 1):
        levels = walk_levels(tap, point)
        index, fraction = divmod(point, steps)
        if not fraction:
            code = int(sum(int(level) << bit for bit, level in enumerate(levels)))
            assert np.all((levels == 0) | (levels == 1)) and code == model_bench.gray_code(index)
            seen.add(code)

        # The level holds between points, so Newton sees no slope to follow
        assert np.array_equal(walk_levels(tap, point + 0.3), levels)
        if previous is not None:
            moved = np.nonzero(levels != previous)[0]
            assert moved.size == 1
            move = abs(levels[moved[0]] - previous[moved[0]])
            if fraction in (1, 0):
                assert min(abs(move - low), abs(move - (1 - high))) < 1e-6
            else:
                assert move == pytest.approx((high - low) / (steps - 2), abs=1e-6)
        previous = levels
    assert seen == set(range(codes))


def test_gray_code_of_known_indices():
    print("Gray codes of 0 to 7 and of 31")
    assert [model_bench.gray_code(index) for index in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    assert model_bench.gray_code(31) == 16


def ramp(t, start, stop, edge=10e-12):
    # A line from -1 to +1 at start and back at stop, with linear edges
    rising = np.clip((t - start) / edge + 0.5, 0, 1)
    falling = np.clip((t - stop) / edge + 0.5, 0, 1)
    return 2 * (rising - falling) - 1


def pulse_records(settle_share=0.0, widths=None, amplitudes=None, lines=None):
    # Every tap and slot rises 100 ps after the settling cycles, and its pad pulse is a
    # 60 ps half sine of the amplitude given, on a baseline of -60 mV, with a slow tail
    t = np.arange(0, model_bench.PULSE_STOP, 1e-12)
    widths = widths or {"a": 41e-12, "b": 39e-12}
    amplitudes = amplitudes or {"a": 0.1, "b": 0.12}
    records = {}
    for tap, sign in (("pre", -1), ("main", 1), ("post", -1)):
        for slot in model_bench.SLOTS:
            rise = model_bench.SETTLE_CYCLES * model_bench.CLOCK_PERIOD + 100e-12
            line = 0.7 * ramp(t, rise, rise + widths[slot])
            if lines is not None:
                line = lines(t, rise, line)
            pad = np.full_like(t, -0.06)
            inside = (t >= rise) & (t < rise + 60e-12)
            pad[inside] += sign * amplitudes[slot] * np.sin(np.pi * (t[inside] - rise) / 60e-12)
            later = t >= rise + 60e-12
            pad[later] += sign * amplitudes[slot] * settle_share * np.exp(-(t[later] - rise - 60e-12) / 20e-9)
            current = 0.004 + (pad + 0.06) / 50
            records[tap, slot] = (t, pad, line, current)
    return records


def test_pad_pulses_are_the_mean_of_both_slots_from_the_line_rise():
    print("pad pulses of 100 and 120 mV in slots A and B, lines 41 and 39 ps wide")
    pulses, widths = model_bench.pad_pulses(pulse_records(), width_ui=1)
    grid, main, current = pulses["main"]
    assert grid[0] == 0 and grid[1] == pytest.approx(model_bench.STEP)
    assert np.max(main) == pytest.approx(0.11, rel=1e-3)
    assert np.argmax(main) == pytest.approx(30, abs=1)
    assert np.min(pulses["post"][1]) == pytest.approx(-0.11, rel=1e-3)
    assert np.max(current) == pytest.approx(0.11 / 50, rel=1e-3)
    assert main[-1] == 0 and current[-1] == 0
    assert widths["pre", "a"] == pytest.approx(41e-12, abs=0.01e-12)
    assert widths["pre", "b"] == pytest.approx(39e-12, abs=0.01e-12)


def test_pad_pulses_refuse_an_unsettled_pulse():
    print("pad pulse that has not settled")
    with pytest.raises(model_bench.ModelError):
        model_bench.pad_pulses(pulse_records(settle_share=0.05), width_ui=1)


@pytest.mark.parametrize("case", ["two_pulses", "never_rises", "starts_high", "too_wide", "missing_slot",
                                  "short_run", "nan"])
def test_pad_pulses_refuse_garbled_runs(case):
    print(f"pad pulses: {case}")
    if case == "two_pulses":
        records = pulse_records(lines=lambda t, rise, line: np.maximum(line, 0.7 * ramp(t, rise + 200e-12,
                                                                                          rise + 240e-12)))
    elif case == "never_rises":
        records = pulse_records(lines=lambda t, rise, line: np.full_like(line, -0.7))
    elif case == "starts_high":
        records = pulse_records(lines=lambda t, rise, line: np.where(t < rise - 50e-12, 0.7, line))
    elif case == "too_wide":
        records = pulse_records(widths={"a": 80e-12, "b": 40e-12})
    elif case == "missing_slot":
        records = pulse_records()
        del records["post", "b"]
    elif case == "short_run":
        records = {key: tuple(wave[:1000] for wave in value) for key, value in pulse_records().items()}
    else:
        records = pulse_records()
        t, pad, line, current = records["main", "a"]
        pad = pad.copy()
        pad[700] = math.nan
        records["main", "a"] = (t, pad, line, current)
    with pytest.raises(model_bench.ModelError):
        model_bench.pad_pulses(records, width_ui=1)


@pytest.mark.parametrize("width_ui", [1, model_bench.RUN_UI])
def test_pad_pulses_take_lines_of_their_own_run_length(width_ui):
    print(f"pad pulses of lines {width_ui} UI wide, read as runs of {width_ui} UI and of the other length")
    other = model_bench.RUN_UI if width_ui == 1 else 1
    records = pulse_records(widths={"a": width_ui * UI + 1e-12, "b": width_ui * UI - 1e-12})
    _, widths = model_bench.pad_pulses(records, width_ui=width_ui)
    assert widths["main", "a"] == pytest.approx(width_ui * UI + 1e-12, abs=0.01e-12)
    with pytest.raises(model_bench.ModelError):
        model_bench.pad_pulses(records, width_ui=other)


def gate_records(widths, inverted=False):
    # Predriver outputs that swing 0.6 V from their level before the pulse, one per tap and slot
    t = np.arange(0, model_bench.PULSE_STOP, 1e-12)
    rise = model_bench.SETTLE_CYCLES * model_bench.CLOCK_PERIOD + 100e-12
    return {(tap, slot): (t, (-1 if inverted else 1) * 0.6 * ramp(t, rise, rise + widths[slot]))
            for tap in model_bench.TAPS for slot in model_bench.SLOTS}


@pytest.mark.parametrize("inverted", [False, True])
def test_lone_edge_shift_is_the_lone_width_less_the_run_width(inverted):
    print(f"predriver lone bits of 36 and 37 ps against runs of 321 and 319 ps, inverted {inverted}")
    runs = model_bench.gate_widths(gate_records({"a": 321e-12, "b": 319e-12}, inverted), model_bench.RUN_UI)
    lones = model_bench.gate_widths(gate_records({"a": 36e-12, "b": 37e-12}, inverted), 1)
    assert lones["main", "a"] == pytest.approx(36e-12, abs=0.01e-12)
    shifts = model_bench.lone_edge_shifts(runs, lones)
    assert shifts["post"] == pytest.approx(-3.5e-12, abs=0.01e-12)

    # A wide lone bit moves the edge late
    wide = model_bench.gate_widths(gate_records({"a": 42e-12, "b": 43e-12}, inverted), 1)
    assert model_bench.lone_edge_shifts(runs, wide)["pre"] == pytest.approx(2.5e-12, abs=0.01e-12)


@pytest.mark.parametrize("case", ["missing_slot", "beyond_quarter", "garbled", "run_as_lone"])
def test_lone_edge_shift_refuses_bad_runs(case):
    print(f"lone edge shift: {case}")
    runs = model_bench.gate_widths(gate_records({"a": 320e-12, "b": 320e-12}), model_bench.RUN_UI)
    lones = model_bench.gate_widths(gate_records({"a": 38e-12, "b": 38e-12}), 1)
    with pytest.raises(model_bench.ModelError):
        if case == "missing_slot":
            del lones["main", "b"]
            model_bench.lone_edge_shifts(runs, lones)
        elif case == "beyond_quarter":
            model_bench.lone_edge_shifts(runs, model_bench.gate_widths(gate_records({"a": 29e-12, "b": 29e-12}), 1))
        elif case == "garbled":
            records = gate_records({"a": 38e-12, "b": 38e-12})
            t, gate = records["pre", "a"]
            gate = gate.copy()
            gate[900] = math.nan
            records["pre", "a"] = (t, gate)
            model_bench.gate_widths(records, 1)
        else:
            model_bench.gate_widths(gate_records({"a": 320e-12, "b": 320e-12}), 1)


def step_of_lag(time_constant_ui, length_ui):
    # First-order step that starts at 2 UI
    index = np.arange(length_ui * PHASES)
    return np.where(index < 2 * PHASES, 0.0, 1 - np.exp(-(index - 2 * PHASES) / (time_constant_ui * PHASES)))


def delayed(wave, shift_ui):
    return np.concatenate([np.zeros(shift_ui * PHASES), wave[:-shift_ui * PHASES]])


def test_one_ui_pulse_of_a_run_is_the_step_less_itself_one_ui_later():
    print("one-UI pulse of an 8 UI run of a first-order step with a 3 UI time constant")
    step = step_of_lag(3.0, 200)
    run = step - delayed(step, 8)
    unit = model_bench.one_ui_pulse(run, 8)
    expected = step - delayed(step, 1)
    assert np.max(np.abs(unit - expected)) < 1e-12
    assert np.max(unit) == pytest.approx(1 - math.exp(-1 / 3), rel=1e-6)

    # Read at the wrong run length, the pulse is wrong by far more than a factor of 2 allows
    assert np.max(np.abs(model_bench.one_ui_pulse(run, 4) - expected)) > 0.5 * np.max(expected)


@pytest.mark.parametrize("case", ["short", "nan", "zero_run", "fraction"])
def test_one_ui_pulse_refuses_bad_input(case):
    print(f"one-UI pulse: {case}")
    run = step_of_lag(3.0, 200) - delayed(step_of_lag(3.0, 200), 8)
    run_ui = 8
    if case == "short":
        run = run[:9 * PHASES]
    elif case == "nan":
        run = run.copy()
        run[100] = math.nan
    elif case == "zero_run":
        run_ui = 0
    else:
        run_ui = 2.5
    with pytest.raises(model_bench.ModelError):
        model_bench.one_ui_pulse(run, run_ui)


def decaying_pulse(ui, tau_ui, sign=1.0):
    # A pulse that peaks at 1 in its tenth UI and then decays with a time constant
    index = np.arange(ui * PHASES)
    start = 10 * PHASES
    pulse = np.where(index < start, index / start, np.exp(-(index - start) / (tau_ui * PHASES)))
    return sign * pulse


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_record_ends_one_ui_after_the_tail_falls_below_the_fraction(sign):
    print(f"record of an exponential tail of 10 UI, sign {sign:+.0f}")
    pulse = decaying_pulse(260, 10, sign)

    # The tail falls below 0.1 % 10 ln(1000) UI after the peak, in UI 79, and UI 80 closes the record
    last = 10 * PHASES + int(math.floor(10 * PHASES * math.log(1000)))
    assert last // PHASES == 79
    assert model_bench.record_length(pulse, 1e-3) == 81
    assert np.max(np.abs(pulse[80 * PHASES:81 * PHASES])) < 1e-3
    assert model_bench.record_length(pulse, 1e-2) == (10 * PHASES + int(10 * PHASES * math.log(100))) // PHASES + 2


@pytest.mark.parametrize("late_first", [True, False])
def test_record_reaches_the_last_bump_above_the_fraction(late_first):
    print(f"record with two reflections, the {'later' if late_first else 'earlier'} one above the fraction")
    pulse = decaying_pulse(260, 5)
    early, late = (100 * PHASES, 150 * PHASES)
    pulse[early] = 5e-4 if late_first else 2e-3
    pulse[late] = 2e-3 if late_first else 5e-4
    assert model_bench.record_length(pulse, 1e-3) == (152 if late_first else 102)


@pytest.mark.parametrize("case", ["never_falls", "no_guard", "too_short", "nan", "flat"])
def test_record_refuses_a_tail_that_stays_up_or_a_garbled_pulse(case):
    print(f"record length: {case}")
    pulse = decaying_pulse(model_bench.MAX_RECORD_UI + model_bench.GUARD_UI + 2, 10)
    if case == "never_falls":
        pulse = decaying_pulse(model_bench.MAX_RECORD_UI + model_bench.GUARD_UI + 2, 40)
    elif case == "no_guard":
        pulse = pulse[:90 * PHASES]
    elif case == "too_short":
        pulse = pulse[:PHASES]
    elif case == "nan":
        pulse[500] = math.nan
    else:
        pulse = np.zeros_like(pulse)
    with pytest.raises(model_bench.ModelError):
        model_bench.record_length(pulse, 1e-3)


@pytest.mark.parametrize("text, expected", [(None, 1.0), ("", 1.0), ("1.25", 1.25), (" 2 ", 2.0)])
def test_channel_length_comes_from_the_environment(monkeypatch, text, expected):
    print(f"channel length from '{text}'")
    if text is None:
        monkeypatch.delenv(model_bench.CHANNEL_LENGTH_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(model_bench.CHANNEL_LENGTH_VARIABLE, text)
    assert model_bench.channel_length() == expected
    assert model_bench.channel_length(1.5) == 1.5


@pytest.mark.parametrize("text", ["long", "0", "-1", "nan", "9"])
def test_channel_length_refuses_a_bad_value(monkeypatch, text):
    print(f"channel length '{text}'")
    monkeypatch.setenv(model_bench.CHANNEL_LENGTH_VARIABLE, text)
    with pytest.raises(model_bench.ModelError):
        model_bench.channel_length()


def test_pad_admittance_is_read():
    print("pad admittance of 50 ohm and 200 fF")
    susceptance = 2 * math.pi * model_bench.ADMITTANCE_HZ * 200e-15
    conductance, capacitance = model_bench.pad_admittance(f"pad conductance = 0.02\npad susceptance = {susceptance}\n")
    assert conductance == pytest.approx(0.02)
    assert capacitance == pytest.approx(200e-15)


@pytest.mark.parametrize("text", ["pad conductance = 0.02\n", "pad conductance = 0.02\npad susceptance = -1e-3\n",
                                  "pad conductance = 2\npad susceptance = 1e-3\n",
                                  "pad conductance = x\npad susceptance = 1e-3\n"])
def test_pad_admittance_refuses_a_bad_run(text):
    print(f"pad admittance: {text!r}")
    with pytest.raises(model_bench.ModelError):
        model_bench.pad_admittance(text)


def norton_reference(folder, length):
    # A linear driver, a 40 ps current pulse into 50 ohm and 200 fF at the pad, with the whole
    # line and far end, run long enough that the far end's reflection comes back twice
    deck = "\n".join([
        "* Norton reference", f".include {ROOT / 'spice' / 'channel.sp'}",
        "Ipad 0 pad PWL(0 0 100p 0 110p 2m 140p 2m 150p 0)", "Rpad pad 0 50", "Cpad pad 0 200f",
        "Vsense pad line 0", f"Xline line far channel_line length={length}", "Rfar far 0 50", "Cfar far 0 150f",
        ".tran 1p 6n 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata reference.dat v(pad) i(vsense) v(far)", ".endc", ".end", ""])
    (folder / "reference.sp").write_text(deck)
    result = run_simulation(["ngspice", "-b", "reference.sp"], SIMULATION_CPU_S, cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return model_bench.read_columns(folder / "reference.dat", ["v(pad)", "i(vsense)", "v(far)"])


def test_far_end_of_the_norton_pad_matches_the_whole_line(tmp_path):
    print("far end from a 1 ns pad record against one run of pad, line and far end")
    length = 1.0
    t, waves = norton_reference(tmp_path, length)
    grid = np.arange(0.0, model_bench.PAD_RECORD + STEP / 2, STEP)
    voltage = np.interp(grid, t, waves["v(pad)"])
    current = np.interp(grid, t, waves["i(vsense)"])
    voltage[-1] = current[-1] = 0.0
    pulses = {tap: (grid, voltage, current) for tap in model_bench.TAPS}
    deck = model_bench.far_end_deck(pulses, (1 / 50, 200e-15), 6e-9, length)
    (tmp_path / "far.sp").write_text(deck)
    result = run_simulation(["ngspice", "-b", "far.sp"], SIMULATION_CPU_S, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    far_t, far = model_bench.read_columns(tmp_path / "far.dat", ["v(far_main)"])
    expected = np.interp(far_t, t, waves["v(far)"])
    peak = np.max(np.abs(expected))

    # The reflection that the far end sends back reaches the far end again at about 3.6 ns
    echo = (far_t > 3.4e-9) & (far_t < 4.4e-9)
    assert np.max(np.abs(expected[echo])) > 2e-3 * peak
    assert np.max(np.abs(far["v(far_main)"] - expected)) < 2e-3 * peak


def test_far_end_starts_from_zero_under_a_moving_pad(tmp_path):
    print("far end before the line delay, from a pad record that is already rising at its start")
    grid = np.arange(0.0, model_bench.PAD_RECORD + STEP / 2, STEP)
    voltage = 0.05 * np.clip((grid + 20e-12) / 100e-12, 0, 1) * np.exp(-grid / 300e-12)
    current = voltage / 50
    voltage[-1] = current[-1] = 0.0
    pulses = {tap: (grid, voltage, current) for tap in model_bench.TAPS}
    (tmp_path / "far.sp").write_text(model_bench.far_end_deck(pulses, (1 / 50, 200e-15), 2e-9, 1.0))
    result = run_simulation(["ngspice", "-b", "far.sp"], SIMULATION_CPU_S, cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    far_t, far = model_bench.read_columns(tmp_path / "far.dat", ["v(far_main)"])

    # Nothing reaches the far end within the line's delay of about 1.2 ns, and later it does
    assert np.max(np.abs(far["v(far_main)"][far_t < 0.8e-9])) < 1e-6
    assert np.max(np.abs(far["v(far_main)"])) > 1e-3


def duty_log(values):
    lines = []
    for key, value in values.items():
        name = " ".join(str(part) for part in key) if isinstance(key, tuple) else key
        lines.append(f"duty {name} = {value}")
    return "\n".join(lines) + "\n"


def duty_values(step=0.2, ckd=-2.0, slope=17.5, mismatch=-0.4, skew=0.3, taps=None, supply=0.7, leak=0.2):
    # Each settled average is its slope times the line's view of CKD. SWAP inverts the replica's
    # view but not its skew, and main passes its inputs in the other phase, so its slope is negative.
    # The replica's printed average carries part of duty_rc's state in its window.
    nominal = model_bench.NOMINAL_CODE
    taps = taps or {"pre": mismatch, "main": mismatch, "post": mismatch}
    codes = (*model_bench.DUTY_CODES, *model_bench.SLOPE_CODES)
    offsets = {code: step * (code - nominal) for code in codes}
    values = {"supply": supply}
    values.update({("ckd", code): ckd + offset for code, offset in offsets.items()})
    replica = {("average", code): slope * (mismatch + offsets[code] + skew)
               for code in (*model_bench.SLOPE_CODES, nominal)}
    replica["average_swap", nominal] = slope * (-mismatch + skew)
    replica["average_probe", nominal] = replica["average", nominal]
    for index, ((name, code), settled) in enumerate(replica.items()):
        state = 3.0 * (index + 1) - 7.0 + (1e3 * model_bench.DUTY_PROBE if name == "average_probe" else 0.0)
        values[name, code] = (1 - leak) * settled + leak * state
        values[name.replace("average", "state"), code] = state
    for code in (*model_bench.SLOPE_CODES, nominal):
        for tap, view in taps.items():
            sign = -1 if tap == "main" else 1
            values[tap, code] = sign * 0.9 * slope * (view + offsets[code])
    return values


def test_duty_deck_prints_what_the_parameters_read():
    print("duty deck echoes against the parameter reader")
    corner = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}
    deck = model_bench.duty_deck(corner)
    printed = set(re.findall(r'echo "duty (\S+(?: \S+)?) = ', deck))
    needed = {" ".join(str(part) for part in key) if isinstance(key, tuple) else key for key in duty_values()}
    assert needed <= printed
    assert deck.count("tran 1p") == len(model_bench.DUTY_STEPS) + 1
    assert "integ v(dy)" in deck and "integ v(dyb)" in deck and "integ v(mainb)" in deck

    # Check the windows and the start of duty_rc
    for start, stop in re.findall(r"integ v\(dy\) from=(\S+)p to=(\S+)p", deck):
        periods = (float(stop) - float(start)) / (model_bench.CK_PERIOD * 1e12)
        assert periods == pytest.approx(round(periods)) and round(periods) >= 1
    assert re.search(r"^\.ic v\(xdetector\.avg\)=\{vdd/2 \+ probe/2\} .* v\(xdetector\.avgb\)=\{vdd/2 - probe/2\}",
                     deck, re.M)
    assert deck.count("alterparam probe=0\n") == len(model_bench.DUTY_STEPS)
    assert f"alterparam probe={model_bench.DUTY_PROBE:g}\n" in deck


def test_duty_runs_stop_after_their_last_reading():
    print("duty runs: 850 ps where the averages are read, 610 ps where CKD alone is read")
    deck = model_bench.duty_deck({"corner": "tt", "header": "header.spice", "netlist": "cells.spice"})
    runs = re.findall(r"^alterparam code=(\d+)\n.*?^tran 1p (\S+)p 0 1p uic$(.*?)(?=^alterparam code=|\Z)",
                      deck, re.M | re.S)
    assert len(runs) == len(model_bench.DUTY_STEPS) + 1
    period, margin = model_bench.CK_PERIOD, model_bench.DUTY_MARGIN
    for code, stop, body in runs:
        stop = float(stop) * 1e-12
        ends = [float(end) * 1e-12 for end in re.findall(r"integ v\(\S+\) from=\S+p to=(\S+)p", body)]
        if int(code) in (0, 127):
            begin = model_bench.DUTY_CKD_SETTLE
            assert not ends
            assert stop == pytest.approx(begin + 3 * period + margin)
        else:
            begin = model_bench.DUTY_SETTLE
            assert ends and stop == pytest.approx(max(ends) + margin)
            assert max(ends) == pytest.approx(begin + model_bench.DUTY_PERIODS * period)
        if "fall_c" in body:
            assert re.search(rf"fall_a when v\(xdelay\.ckd\)=\$&half fall=1 td={begin * 1e12:.4g}p$", body, re.M)
    assert model_bench.DUTY_CKD_SETTLE < model_bench.DUTY_SETTLE


@pytest.mark.parametrize("inverted", [False, True])
def test_delayed_clock_source_has_the_bench_clock_edges(inverted):
    print(f"trapezoid clock from 20 ps, inverted {inverted}")
    line = model_bench.clock_source("Bck", "ck", inverted, start=20e-12)
    assert line.startswith("Bck ck 0 V={vdd}*")
    expression = line.split("V={vdd}*", 1)[1]
    edge, period = model_bench.CLOCK_EDGE, model_bench.CK_PERIOD

    def level(at):
        # The expression holds its times to six digits, so a level is good to about 1e-5
        value = eval(expression.replace("time", repr(at)), {"min": min, "max": max, "abs": abs, "floor": math.floor})
        return pytest.approx(1 - value if inverted else value, abs=1e-4)

    # Low until 20 ps, a linear rise over one edge, high, and a fall half a period after the rise
    assert level(0.0) == 0 and level(19e-12) == 0
    assert level(20e-12 + edge / 4) == 0.25
    assert level(20e-12 + edge) == 1 and level(20e-12 + period / 2) == 1
    assert level(20e-12 + period / 2 + edge / 2) == 0.5
    assert level(20e-12 + period / 2 + edge) == 0
    assert level(20e-12 + 3 * period + edge / 2) == 0.5


def test_duty_parameters_are_read():
    print("duty run with -0.4 ps of UI mismatch and 0.3 ps of skew in the replica, CKD at -2 ps")
    duty = model_bench.duty_parameters(duty_log(duty_values()))
    assert duty["step_ps"] == pytest.approx(0.2)
    assert duty["ckd_mismatch_ps"] == pytest.approx(-2.0)
    assert duty["slope_mv_per_ps"] == pytest.approx(17.5)
    assert duty["replica_gain"] == pytest.approx(2.0)
    assert duty["nominal_mismatch_ps"] == pytest.approx(-0.4)
    assert duty["skew_ps"] == pytest.approx(0.3)
    assert duty["leak"] == pytest.approx(0.2)
    assert duty["offset_ps"] == 0.0
    assert duty["tap_mismatch_ps"] == pytest.approx({"pre": -0.4, "main": -0.4, "post": -0.4})
    assert duty["tap_difference_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("mismatch, skew", [(1.0, -0.5), (-0.5, 1.0)])
def test_duty_mismatch_and_skew_keep_their_swap_parity(mismatch, skew):
    print(f"duty run with {mismatch} ps of UI mismatch and {skew} ps of skew")
    duty = model_bench.duty_parameters(duty_log(duty_values(ckd=1.5, mismatch=mismatch, skew=skew)))
    assert duty["nominal_mismatch_ps"] == pytest.approx(mismatch)
    assert duty["skew_ps"] == pytest.approx(skew)
    assert duty["ckd_mismatch_ps"] == pytest.approx(1.5)


@pytest.mark.parametrize("leak", [0.0, 0.35])
def test_duty_averages_are_taken_to_duty_rc_settled(leak):
    print(f"duty run whose replica averages leak {leak} of duty_rc's state")
    duty = model_bench.duty_parameters(duty_log(duty_values(leak=leak)))
    assert duty["leak"] == pytest.approx(leak)
    assert duty["nominal_mismatch_ps"] == pytest.approx(-0.4)
    assert duty["skew_ps"] == pytest.approx(0.3)
    assert duty["slope_mv_per_ps"] == pytest.approx(17.5)


def test_duty_replica_below_zero_asks_for_a_higher_code():
    print("replica average 3.5 mV low with SWAP clear and high with SWAP set")
    values = duty_values(mismatch=0.0, skew=0.0, leak=0.0)
    nominal = model_bench.NOMINAL_CODE
    for name, change in (("average", -3.5), ("average_swap", 3.5), ("average_probe", -3.5)):
        values[name, nominal] += change
    duty = model_bench.duty_parameters(duty_log(values))
    assert duty["nominal_mismatch_ps"] == pytest.approx(-0.2)
    assert duty["skew_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [("pre", "post"), ("post", "pre")])
def test_duty_takes_the_worst_tap_in_either_order(order):
    near, far = order
    print(f"tap {far} 0.3 ps from the replica, {near} 0.1 ps")
    taps = {"pre": -0.4, "main": -0.45, "post": -0.4}
    taps[near] = -0.3
    taps[far] = -0.7
    duty = model_bench.duty_parameters(duty_log(duty_values(taps=taps)))
    assert duty["worst_tap"] == far
    assert duty["tap_difference_ps"] == pytest.approx(-0.3)
    assert duty["tap_mismatch_ps"]["main"] == pytest.approx(-0.45)


@pytest.mark.parametrize("case", ["no_swap", "no_slope_code", "no_tap", "no_supply", "not_a_number", "falling_ckd",
                                  "replica_not_following", "replica_inverted", "flat_replica", "no_probe",
                                  "probe_not_moved", "leak_too_large"])
def test_duty_parameters_refuse_bad_runs(case):
    print(f"duty run: {case}")
    values = duty_values()
    nominal = model_bench.NOMINAL_CODE
    low, high = model_bench.SLOPE_CODES
    text = None
    if case == "no_swap":
        del values["average_swap", nominal]
    elif case == "no_slope_code":
        del values["average", high]
    elif case == "no_tap":
        del values["post", low]
    elif case == "no_supply":
        del values["supply"]
    elif case == "not_a_number":
        text = duty_log(values).replace(f"average {nominal} = ", f"average {nominal} = x")
    elif case == "falling_ckd":
        values["ckd", 0], values["ckd", 127] = values["ckd", 127], values["ckd", 0]
    elif case == "replica_not_following":
        values["average", nominal] = values["average", high] + 1.0
    elif case == "replica_inverted":
        values["average", low], values["average", high] = values["average", high], values["average", low]
    elif case == "flat_replica":
        for code in model_bench.SLOPE_CODES:
            values["average", code] = values["average", nominal]
            values["state", code] = values["state", nominal]
    elif case == "no_probe":
        del values["state_probe", nominal]
    elif case == "probe_not_moved":
        values["state_probe", nominal] = values["state", nominal] + 1.0
    else:
        values = duty_values(leak=0.6)
    with pytest.raises(model_bench.ModelError):
        model_bench.duty_parameters(text if text is not None else duty_log(values))


@pytest.mark.parametrize("skew", [1.0, -1.0])
def test_model_binary_locks_where_the_replica_crosses_zero(tmp_path, skew):
    print(f"model binary with 1 ps of UI mismatch and {skew} ps of replica skew from the duty run")
    parameters = synthetic_parameters(10.0)
    parameters["duty"] = model_bench.duty_parameters(duty_log(duty_values(mismatch=1.0, skew=skew)))
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, _, _ = model_bench.read_model_output(result.stdout, parameters["settings"])

    # SWAP clear locks where the mismatch is -skew, SWAP set where it is +skew
    assert abs(figures["lock_code_clear"] - (64 - (1.0 + skew) / 0.2)) <= 1.5
    assert abs(figures["lock_code_set"] - (64 - (1.0 - skew) / 0.2)) <= 1.5
    assert abs(figures["trim_code"] - 59) <= 1


def test_model_binary_trims_the_duty_error(tmp_path):
    print("model binary with 3 ps of duty error, 2 ps of replica skew and 0.5 ps of detector offset")
    parameters = synthetic_parameters(10.0)
    parameters["duty"] = {"step_ps": 0.2, "nominal_mismatch_ps": 3.0, "skew_ps": 2.0, "offset_ps": 0.5}
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, _, _ = model_bench.read_model_output(result.stdout, parameters["settings"])

    # The swapped double lock cancels skew and offset, so the code lands near 64 - 3/0.2
    assert abs(figures["trim_code"] - 49) <= 2
    assert abs(figures["ui_mismatch_ps"]) <= 0.4


def latch_windows(text, tap):
    # High windows of each latch source of a tap, from its PWL points, or None when it holds 0
    windows = {}
    for slot in model_bench.SLOTS:
        match = re.search(rf"^V{tap}_d{slot} \S+ 0 (.*)$", text, re.M)
        assert match, f"no source for the {tap} {slot} latch"
        points = re.findall(r"([0-9.]+)p \{vdd\*([01])\}", match.group(1))
        if not points:
            windows[slot] = None
            continue
        times = [float(time) * 1e-12 for time, _ in points]
        assert (len(times) - 1) % 4 == 0
        windows[slot] = [((times[k + 1] + times[k + 2]) / 2, (times[k + 3] + times[k + 4]) / 2)
                         for k in range(0, len(times) - 1, 4)]
    return windows


@pytest.mark.parametrize("first, run_ui, lone", [("a", 8, True), ("b", 8, True), ("a", 1, False), ("b", 1, False),
                                                 ("a", 3, False), ("b", 8, False)])
def test_tap_sources_load_a_run_of_the_given_length(first, run_ui, lone):
    print(f"tap sources for a run of {run_ui} UI from slot {first.upper()}, lone bit {lone}")
    corner = {"vdd": 0.7}
    text = "\n".join(model_bench.clocked_tap_sources(corner, ("main", first), run_ui, lone))
    windows = latch_windows(text, "main")
    other = "b" if first == "a" else "a"
    start = model_bench.launch_time(first)
    period = model_bench.CLOCK_PERIOD
    assert windows[first][0][0] == pytest.approx(start, abs=1e-15)
    assert windows[first][0][1] - windows[first][0][0] == pytest.approx((run_ui + 1) // 2 * period, abs=1e-15)
    if run_ui == 1:
        assert windows[other] is None
    else:
        assert len(windows[other]) == 1
        assert windows[other][0][0] == pytest.approx(start + period / 2, abs=1e-15)
        assert windows[other][0][1] - windows[other][0][0] == pytest.approx(run_ui // 2 * period, abs=1e-15)

    # The lone bit follows on the first slot's latch, one period long, after its run
    if lone:
        assert len(windows[first]) == 2
        begin, end = windows[first][1]
        assert begin == pytest.approx(start + model_bench.LONE_PERIODS * period, abs=1e-15)
        assert end - begin == pytest.approx(period, abs=1e-15)
        assert begin - model_bench.CLOCK_EDGE / 2 == pytest.approx(model_bench.lone_start(first), abs=1e-15)
    else:
        assert len(windows[first]) == 1

    # The other taps hold 0
    assert latch_windows(text, "pre") == {"a": None, "b": None}
    assert latch_windows(text, "post") == {"a": None, "b": None}


def test_latch_drive_refuses_overlapping_pulses():
    print("latch pulses of four periods at 100 ps and of one period 200 ps later")
    with pytest.raises(model_bench.ModelError):
        model_bench.latch_drive([(100e-12, 4), (300e-12, 1)])


def pulse_run(slot, run_width, lone_width, stop=None):
    # One transient of a tap: the line and predriver output make a run and, LONE_PERIODS later,
    # a lone bit, and the pad moves with the run alone
    t = np.arange(0, stop or model_bench.PULSE_STOP, 1e-12)
    rise = model_bench.launch_time(slot) + 80e-12
    lone = rise + model_bench.LONE_PERIODS * model_bench.CLOCK_PERIOD
    line = 0.7 * (ramp(t, rise, rise + run_width) + ramp(t, lone, lone + lone_width) + 1)
    gate = -0.6 * (ramp(t, rise, rise + run_width) + ramp(t, lone, lone + lone_width) + 1)
    pad = -0.06 + 0.1 * np.exp(-np.clip(t - rise, 0, None) / 100e-12) * (t >= rise)
    names = ["v(txp)", "v(txn)", "v(main)", "v(mainb)", "i(vsense_p)", "i(vsense_n)", "v(xdut.gate_mainp)",
             "v(xdut.gate_mainn)"]
    waves = dict(zip(names, [pad / 2, -pad / 2, line / 2, -line / 2, pad / 100, -pad / 100, gate / 2, -gate / 2]))
    return t, waves


@pytest.mark.parametrize("slot", ["a", "b"])
def test_pulse_run_splits_into_its_run_and_its_lone_bit(slot):
    print(f"pulse run in slot {slot.upper()}: a run of 321 ps and a lone bit of 37 ps at the predriver output")
    t, waves = pulse_run(slot, 321e-12, 37e-12)
    (run_t, run), (lone_t, lone) = model_bench.split_pulse_run(t, waves, slot)
    assert run_t[-1] < model_bench.lone_start(slot) <= lone_t[0]
    assert run_t.size + lone_t.size == t.size
    gate = ("v(xdut.gate_mainp)", "v(xdut.gate_mainn)")
    widths = model_bench.gate_widths({("main", slot): (run_t, run[gate[0]] - run[gate[1]])}, model_bench.RUN_UI)
    assert widths["main", slot] == pytest.approx(321e-12, abs=0.01e-12)
    widths = model_bench.gate_widths({("main", slot): (lone_t, lone[gate[0]] - lone[gate[1]])}, 1)
    assert widths["main", slot] == pytest.approx(37e-12, abs=0.01e-12)


@pytest.mark.parametrize("case", ["short", "garbled"])
def test_pulse_run_split_refuses_a_run_without_its_lone_bit(case):
    print(f"pulse run split: {case}")
    t, waves = pulse_run("a", 320e-12, 38e-12, stop=model_bench.lone_start("a") - 10e-12 if case == "short" else None)
    if case == "garbled":
        t = t.reshape(-1, 2)
    with pytest.raises(model_bench.ModelError):
        model_bench.split_pulse_run(t, waves, "a")


def test_pulse_runs_end_the_line_only_where_no_echo_returns():
    print("pulse runs on the 14 dB line, one 1.25 times as long and one half as long")
    assert model_bench.echo_free(1.0, model_bench.PULSE_STOP)
    assert model_bench.echo_free(1.25, model_bench.PULSE_STOP)
    assert not model_bench.echo_free(0.5, model_bench.PULSE_STOP)
    assert not model_bench.echo_free(1.0, 2.3e-9)
    with pytest.raises(model_bench.ModelError):
        model_bench.echo_free(0.0, model_bench.PULSE_STOP)


@pytest.mark.parametrize("length, near", [(1.0, True), (1.25, True), (0.5, False)])
def test_pulse_deck_takes_the_near_line_half_where_no_echo_returns(length, near):
    print(f"pulse deck on a line {length} times the 14 dB line")
    corner = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice", "vdd": 0.7}
    deck = model_bench.pulse_deck(corner, "main", "b", length)
    assert ("Xnear_p chp midp channel_ladder" in deck) == near
    assert ("Xchannel chp chn rxp rxn channel" in deck) != near
    assert re.search(rf"^\.tran 1p {model_bench.PULSE_STOP * 1e12:.6g}p 0 1p$", deck, re.M)
    assert "wrdata pulse_main_b.dat" in deck
    with pytest.raises(model_bench.ModelError):
        model_bench.pulse_deck(corner, "main", "b", 5.0)


def line_load_run(folder, length, far):
    # A linear pad on a 4 mA bias with a 40 ps pulse of 2 mA, into one of the two line loads
    name = "whole" if far else "near"
    deck = "\n".join([
        f"* line load, {name}", f".include {ROOT / 'spice' / 'channel.sp'}", "Vrx vrx 0 0.7",
        "Ipad_p txp vrx PWL(0 4m 100p 4m 110p 6m 140p 6m 150p 4m)", "Rpad_p txp vrx 50", "Cpad_p txp 0 200f",
        "Ipad_n txn vrx 4m", "Rpad_n txn vrx 50", "Cpad_n txn 0 200f",
        *model_bench.line_load(length, far),
        ".tran 1p 3n 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata {name}.dat v(txp) i(vsense_p) v(txn)", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    result = run_simulation(["ngspice", "-b", f"{name}.sp"], SIMULATION_CPU_S, cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    t, waves = model_bench.read_columns(folder / f"{name}.dat", ["v(txp)", "i(vsense_p)", "v(txn)"])
    grid = np.arange(0, 3e-9, 1e-12)
    return grid, {key: np.interp(grid, t, wave) for key, wave in waves.items()}


@pytest.mark.parametrize("length", [1.0, 1.25])
def test_near_line_half_matches_the_whole_line_until_the_echo(tmp_path, length):
    print(f"pad on the near ladder half and on the whole line {length} times the 14 dB line")
    grid, whole = line_load_run(tmp_path, length, True)
    _, near = line_load_run(tmp_path, length, False)
    pad = whole["v(txp)"] - whole["v(txp)"][0]
    current = whole["i(vsense_p)"] - whole["i(vsense_p)"][0]

    # The same operating point, with the far half's DC resistance behind the line
    assert near["v(txp)"][0] == pytest.approx(whole["v(txp)"][0], abs=1e-7)
    assert near["v(txn)"][0] == pytest.approx(whole["v(txn)"][0], abs=1e-7)

    # The same pad and line current until the echo comes back, 100 ps after the pulse starts
    echo = 100e-12 + model_bench.ECHO_DELAY * length
    before, after = grid < echo - 50e-12, grid > echo + 50e-12
    assert np.max(np.abs(near["v(txp)"] - whole["v(txp)"])[before]) < 1e-5 * np.max(np.abs(pad))
    assert np.max(np.abs(near["i(vsense_p)"] - whole["i(vsense_p)"])[before]) < 1e-5 * np.max(np.abs(current))
    assert np.max(np.abs(near["v(txp)"] - whole["v(txp)"])[after]) > 2e-3 * np.max(np.abs(pad))
