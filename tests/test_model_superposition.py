"""Live far end of the model binary against its superposition"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import model_bench
from benches.cores import run_simulation

ROOT = model_bench.ROOT
PHASES = model_bench.PHASES
CLAMPED_POST_LINE = ROOT / "tests" / "cases" / "model_record_post_line_clamped.patch"

# Stop a runaway model binary, which takes about 2 CPU s here, or a model build of about 40 CPU s
MODEL_CPU_S = 120
BUILD_CPU_S = 600

DEPARTURE = re.compile(r"departs from the superposition by (\S+) V, (\S+) V allowed")


def lone_shift_parameters(shift_ps):
    # The main pulse has half its peak a UI late, which the search cancels with a post code.
    # The post pulse ends on a tail that falls from 0.3 % of its peak to zero over 6 UI, so its
    # step still climbs in the last UI of the record and jumps back where that UI repeats.
    length = 12 * PHASES
    index = np.arange(length)
    cursor = 4 * PHASES

    def triangle(centre):
        return np.maximum(0.0, 1 - np.abs(index - centre) / PHASES)

    fall = np.clip((index - (length - 6 * PHASES)) / (6 * PHASES), 0.0, 1.0)
    tail = np.where(fall > 0.0, 1.0 - fall, 0.0)
    currents = {tap: [0.25e-3 * code for code in range(2 ** model_bench.TAP_BITS[tap])] for tap in model_bench.TAPS}
    return {"corner": "tt", "run_ui": 1, "current": currents, "settings": [],
            "pulse": {"main": 10.0 * (triangle(cursor) + 0.5 * triangle(cursor + PHASES)),
                      "pre": -1.0 * triangle(cursor - PHASES),
                      "post": -10.0 * triangle(cursor) - 0.03 * tail},
            "lone_shift": {tap: shift_ps * 1e-12 for tap in model_bench.TAPS},
            "duty": {"step_ps": 0.01, "nominal_mismatch_ps": 0.0, "skew_ps": 0.0, "offset_ps": 0.0}}


def run_model(binary, folder, parameters):
    model_bench.write_parameters(folder / "model.parameters", parameters)
    return run_simulation([str(binary), "+parameters=model.parameters", "+samples=samples.txt"], MODEL_CPU_S,
                          cwd=folder, capture_output=True, text=True)


def departure_of(result):
    match = DEPARTURE.search(result.stdout)
    assert match, result.stdout + result.stderr
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("shift_ps", [0.0, -0.5, -2.0])
def test_live_far_end_follows_the_superposition_with_a_lone_shift(tmp_path, shift_ps):
    # The record starts where the post line holds a lone bit, so the edge that ends it is
    # moved in the live far end and must be moved in the superposition too
    print(f"model binary with a lone shift of {shift_ps} ps on every tap and a post tail that repeats")
    binary = model_bench.MODEL_BINARY
    assert binary.is_file(), f"{binary} is missing: run make model first"
    result = run_model(binary, tmp_path, lone_shift_parameters(shift_ps))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "model: done" in result.stdout
    figures, _, _ = model_bench.read_model_output(result.stdout, [])
    assert figures["post_code"] > 0
    departure, allowed = departure_of(result)
    assert allowed > 50e-6
    assert departure < 1e-6


@pytest.fixture(scope="module")
def clamped_binary(tmp_path_factory):
    # Build the model from a copy of its sources with the post line's first symbol clamped
    for tool in ("make", "patch", "verilator"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    copy = tmp_path_factory.mktemp("clamped")
    for folder in ("model", "rtl", "mk"):
        shutil.copytree(ROOT / folder, copy / folder)
    print(f"planting {CLAMPED_POST_LINE.name} in a copy of the model in {copy}")
    subprocess.run(["patch", "-p1", "--forward", "-i", str(CLAMPED_POST_LINE)], cwd=copy, check=True,
                   capture_output=True, text=True)
    print("building the planted model")
    result = run_simulation(["make", "-f", "mk/model.mk", "model"], BUILD_CPU_S, cwd=copy, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    binary = copy / "build" / "model" / "bastap_model"
    assert binary.is_file()
    return binary


def test_clamped_post_line_departs_from_the_live_far_end(tmp_path, clamped_binary):
    print("planted model binary with a lone shift of -0.5 ps")
    result = run_model(clamped_binary, tmp_path, lone_shift_parameters(-0.5))
    assert result.returncode != 0
    assert "model: done" not in result.stdout
    departure, allowed = departure_of(result)
    assert departure > allowed


def test_clamped_post_line_agrees_without_a_lone_shift(tmp_path, clamped_binary):
    # Without a shift the missed edges sit whole UIs apart, where the repeated UI matches
    print("planted model binary without a lone shift")
    result = run_model(clamped_binary, tmp_path, lone_shift_parameters(0.0))
    assert result.returncode == 0, result.stdout + result.stderr
    departure, _ = departure_of(result)
    assert departure < 1e-6
