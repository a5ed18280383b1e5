"""Model bench measurements, files and binary"""

import math
import subprocess

import numpy as np
import pytest
from scipy.special import erfcinv

from benches import model_bench

PHASES = model_bench.PHASES
STEP = model_bench.STEP
UI = model_bench.UI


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
             "model: setting 0 pre 0 main 22 post 10 eye_mv = 48.0", *extra, "model: done"]
    return "\n".join(line for line in lines if line != drop) + "\n"


def test_model_output_is_read():
    print("model output")
    figures, eyes = model_bench.read_model_output(model_log(), [{"pre": 0, "main": 22, "post": 10}])
    assert figures["eye_height_mv"] == 52.5
    assert figures["main_code"] == 21
    assert eyes == [48.0]


@pytest.mark.parametrize("case", ["unfinished", "garbled", "not_a_number", "no_eye", "no_lock_code", "no_setting",
                                  "wrong_codes"])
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
    return {"corner": "tt", "pulse": pulses, "current": currents,
            "duty": {"step_ps": 0.01, "nominal_mismatch_ps": 0.0, "skew_ps": 0.0, "offset_ps": 0.0},
            "settings": [{"pre": 0, "main": 31, "post": 0}, {"pre": 0, "main": 16, "post": 0}]}


def run_binary(folder):
    binary = model_bench.MODEL_BINARY
    assert binary.is_file(), f"{binary} is missing: run make model first"
    return subprocess.run([str(binary), "+parameters=model.parameters", "+samples=samples.txt"],
                          cwd=folder, capture_output=True, text=True)


def test_model_binary_finds_the_known_eye(tmp_path):
    print("model binary on a synthetic triangle pulse")
    parameters = synthetic_parameters(10.0)
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, eyes = model_bench.read_model_output(result.stdout, parameters["settings"])

    # No ISI at the cursor, so the eye is twice the main swing; pre and post only close it
    assert figures["pre_code"] == 0 and figures["post_code"] == 0 and figures["main_code"] == 31
    assert figures["eye_height_mv"] == pytest.approx(2 * 10.0 * 31 * 0.25e-3 * 1e3, rel=1e-3)
    assert eyes[1] == pytest.approx(2 * 10.0 * 16 * 0.25e-3 * 1e3, rel=1e-3)
    bits, samples = model_bench.read_samples(tmp_path / "samples.txt", PHASES)
    assert bits.size >= 127


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "falling_current"])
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
    result = run_binary(tmp_path)
    assert result.returncode != 0
    assert "model: done" not in result.stdout


# Block simulation outputs


def write_currents(folder, drop=None, garble=None, flat=None, descending=None):
    for tap in model_bench.TAPS:
        codes = 2 ** model_bench.TAP_BITS[tap]
        rows = [f"{code:.6e} {1e-4 + 0.25e-3 * code * (1 - 0.002 * code):.6e}" for code in range(codes)]
        if tap == descending:
            rows.reverse()
        if tap == drop:
            continue
        if tap == garble:
            rows[3] = "3.0 nan-ish"
        if tap == flat:
            rows[5] = rows[4].split()[0].replace("4.0", "5.0") + " " + rows[4].split()[1]
        (folder / f"current_{tap}.dat").write_text("v-sweep drawn\n" + "\n".join(rows) + "\n")


def test_current_table_is_read(tmp_path):
    print("tail current tables, the main one swept downwards")
    write_currents(tmp_path, descending="main")
    tables = {tap: model_bench.current_table(tmp_path, tap) for tap in model_bench.TAPS}
    assert tables["main"][0] == 0
    assert tables["main"][31] == pytest.approx(0.25e-3 * 31 * (1 - 0.002 * 31))
    assert tables["main"][1] == pytest.approx(0.25e-3 * (1 - 0.002))
    assert len(tables["pre"]) == 8 and len(tables["post"]) == 16


@pytest.mark.parametrize("case", ["drop", "garble", "flat"])
def test_current_table_refuses_bad_sweeps(tmp_path, case):
    print(f"tail current table: {case}")
    write_currents(tmp_path, **{case: "post"})
    with pytest.raises(model_bench.ModelError):
        model_bench.current_table(tmp_path, "post")


def pad_wave(settle_share):
    t = np.arange(0, model_bench.DRIVER_STOP, 1e-12)
    pad = np.full_like(t, -0.06)
    for tap, sign in (("pre", -1), ("main", 1), ("post", -1)):
        start = model_bench.PULSE_START[tap]
        inside = (t >= start) & (t < start + 60e-12)
        pad[inside] += sign * 0.1 * np.sin(np.pi * (t[inside] - start) / 60e-12)
        later = t >= start + 60e-12
        pad[later] += sign * 0.1 * settle_share * np.exp(-(t[later] - start - 60e-12) / 20e-9)
    return t, pad


def test_pad_pulses_are_cut_from_their_baselines():
    print("pad pulses")
    t, pad = pad_wave(0.0)
    pulses = model_bench.pad_pulses(t, pad)
    grid, main = pulses["main"]
    assert np.max(main) == pytest.approx(0.1, rel=1e-3)
    assert np.min(pulses["post"][1]) == pytest.approx(-0.1, rel=1e-3)
    assert main[-1] == 0


def test_pad_pulses_refuse_an_unsettled_pulse():
    print("pad pulse that has not settled")
    t, pad = pad_wave(0.05)
    with pytest.raises(model_bench.ModelError):
        model_bench.pad_pulses(t, pad)


def duty_log(values):
    return "\n".join(f"duty {name} {code} = {value}" for (name, code), value in values.items()) + "\n"


def test_duty_parameters_are_read():
    print("duty run")
    values = {("ckd", 0): -15.0, ("dy", 0): -17.0, ("ckd", 64): -2.0, ("dy", 64): -3.5,
              ("ckd", 127): 10.4, ("dy", 127): 10.0}
    duty = model_bench.duty_parameters(duty_log(values))
    assert duty["step_ps"] == pytest.approx(25.4 / 127)
    assert duty["nominal_mismatch_ps"] == -2.0
    assert duty["skew_ps"] == pytest.approx(-1.5)


def test_duty_parameters_need_the_replica_at_the_nominal_code_alone():
    print("duty run without the replica at the rail codes")
    values = {("ckd", 0): -15.0, ("ckd", 64): -2.0, ("dy", 64): 1.0, ("ckd", 127): 10.4}
    duty = model_bench.duty_parameters(duty_log(values))
    assert duty["skew_ps"] == pytest.approx(3.0)
    assert duty["nominal_mismatch_ps"] == -2.0


@pytest.mark.parametrize("case", ["missing", "falling"])
def test_duty_parameters_refuse_bad_runs(case):
    print(f"duty run: {case}")
    values = {("ckd", 0): -15.0, ("dy", 0): -17.0, ("ckd", 64): -2.0, ("dy", 64): -3.5,
              ("ckd", 127): 10.4, ("dy", 127): 10.0}
    if case == "missing":
        del values["dy", 64]
    else:
        values["ckd", 0], values["ckd", 127] = values["ckd", 127], values["ckd", 0]
    with pytest.raises(model_bench.ModelError):
        model_bench.duty_parameters(duty_log(values))


def test_model_binary_trims_the_duty_error(tmp_path):
    print("model binary with 3 ps of duty error, 2 ps of replica skew and 0.5 ps of detector offset")
    parameters = synthetic_parameters(10.0)
    parameters["duty"] = {"step_ps": 0.2, "nominal_mismatch_ps": 3.0, "skew_ps": 2.0, "offset_ps": 0.5}
    model_bench.write_parameters(tmp_path / "model.parameters", parameters)
    result = run_binary(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, _ = model_bench.read_model_output(result.stdout, parameters["settings"])

    # The swapped double lock cancels skew and offset, so the code lands near 64 - 3/0.2
    assert abs(figures["trim_code"] - 49) <= 2
    assert abs(figures["ui_mismatch_ps"]) <= 0.4
