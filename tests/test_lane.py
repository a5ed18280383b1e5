"""Lane bench measurements on synthetic waveforms"""

import os
import re
import shutil
import stat
import sys
import types

import numpy as np
import pytest

from benches import lane, model_bench
from benches.prbs import prbs7_bits
from ngspice_decks import figure, run

VDD = 0.7
STEP = 1e-12
STOP = lane.STOP_S
FIRST_EDGE = 0.3e-9
LAUNCH = 150e-12
EDGE = 10e-12
LATENCY = 1.32e-9
SWING = 0.05


# Run every test on the 14 dB line unless it sets another
@pytest.fixture(autouse=True)
def default_line(monkeypatch):
    monkeypatch.delenv(lane.LENGTH_VARIABLE, raising=False)


def measure_at_end(t, waves, vdd, stop=lane.STOP_S):
    # Measure a run of one setting over the compared window at its end, as a run alone placed it
    first = np.floor((stop - lane.TAIL_S) / lane.UI) * lane.UI - lane.COMPARED_BITS * lane.UI
    figures, sent, failures, _ = lane.measure_window(t, waves, vdd, first, stop)
    return figures, first, sent, failures


def ramp_wave(t, times, levels, edge):
    # Build a waveform that moves linearly to each new level over one edge time
    wave = np.full_like(t, levels[0], dtype=float)
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before == after:
            continue
        share = np.clip((t - time) / edge, 0, 1)
        wave += (after - before) * share
    return wave


def synthetic(sent_override=None, invert=False, current=(1e-3, 0.5e-3), stop=STOP, stream=None):
    t = np.arange(0, stop + STEP / 2, STEP)
    edges = FIRST_EDGE + np.arange(int((stop - FIRST_EDGE) / lane.WORD_PERIOD) + 1) * lane.WORD_PERIOD
    words = len(edges) + 1
    stream = prbs7_bits(words * lane.WORD_BITS, 0x7F) if stream is None else stream
    waves = {}

    # Run the word clock, high for the first half of each word period
    times, levels = [0.0], [0.0]
    for edge in edges:
        times += [edge - EDGE / 2, edge + lane.WORD_PERIOD / 2 - EDGE / 2]
        levels += [VDD, 0.0]
    waves["v(wck)"] = ramp_wave(t, times[1:], levels, EDGE)

    # Launch word k after edge k, for capture at edge k + 1
    for bit in range(lane.WORD_BITS):
        values = [0.0] + [VDD * stream[k * lane.WORD_BITS + bit] for k in range(len(edges))]
        launches = [edge + LAUNCH - EDGE / 2 for edge in edges]
        waves[f"v(d{bit})"] = ramp_wave(t, launches, values, EDGE)

    # Carry the captured stream to the far end, one word behind its capture edge
    serial = stream if sent_override is None else sent_override
    start = edges[1] + LATENCY
    count = int((stop - start) / lane.UI)
    symbols = [0.0] + [SWING * (1 if serial[n] else -1) * (-1 if invert else 1) for n in range(count)]
    boundaries = [start + n * lane.UI - EDGE / 2 for n in range(count)]
    differential = ramp_wave(t, boundaries, symbols, EDGE)
    waves["v(rxp)"] = VDD - 0.1 + differential / 2
    waves["v(rxn)"] = VDD - 0.1 - differential / 2
    waves["v(txp)"], waves["v(txn)"] = waves["v(rxp)"], waves["v(rxn)"]

    waves["i(vdd)"] = np.full_like(t, -current[0])
    waves["i(vrx)"] = np.full_like(t, -current[1])
    return t, waves, stream


# Measurements of a whole synthetic lane

def test_clean_lane_has_no_errors_and_the_known_eye():
    print("lane: clean synthetic lane")
    t, waves, _ = synthetic()
    figures, _, _, failures = measure_at_end(t, waves, VDD)
    assert failures == []
    assert figures["errors"] == 0
    assert figures["bits"] == lane.COMPARED_BITS
    assert figures["eye_height_mv"] == pytest.approx(2 * SWING * 1e3, rel=0.01)

    # Edges of 10 ps cross zero 5 ps after each boundary, so the eye is 40 ps wide less nothing
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["supply_drift_pct"] == pytest.approx(0, abs=1e-9)

    # Word k leaves D at LAUNCH after edge k and its first bit crosses a word period and LATENCY after that edge
    assert figures["latency_ui"] == pytest.approx((lane.WORD_PERIOD + LATENCY - LAUNCH) / lane.UI, abs=0.01)


def test_energy_counts_both_supplies():
    print("lane: energy of known supply currents")
    t, waves, _ = synthetic(current=(2e-3, 0.5e-3))
    figures, _, _, _ = measure_at_end(t, waves, VDD)
    expected = VDD * 2.5e-3 * lane.UI * 1e12
    assert figures["energy_pj"] == pytest.approx(expected, rel=1e-3, abs=0)


def test_rank0_margins_follow_the_launch():
    print("lane: rank 0 margins")
    t, waves, _ = synthetic()
    figures, _, _, _ = measure_at_end(t, waves, VDD)
    assert figures["rank0_hold_ps"] == pytest.approx(LAUNCH * 1e12, abs=1.0)
    assert figures["rank0_setup_ps"] == pytest.approx((lane.WORD_PERIOD / 2 - LAUNCH) * 1e12, abs=1.0)


def test_flipped_bits_are_counted():
    print("lane: injected errors")
    _, _, stream = synthetic()
    damaged = stream.copy()
    first = int((STOP - lane.TAIL_S) / lane.UI) - lane.COMPARED_BITS
    start = int(np.ceil((FIRST_EDGE + lane.WORD_PERIOD + LATENCY) / lane.UI))
    for n in (first - start + 20, first - start + 90):
        damaged[n] ^= 1
    t, waves, _ = synthetic(sent_override=damaged)
    figures, _, _, _ = measure_at_end(t, waves, VDD)
    assert figures["errors"] == 2
    assert figures["eye_height_mv"] <= 0


def test_inverted_far_end_fails():
    print("lane: inverted far end")
    t, waves, _ = synthetic(invert=True)
    with pytest.raises(lane.LaneError, match="inverted"):
        measure_at_end(t, waves, VDD)


def test_stopped_word_clock_fails():
    print("lane: word clock that never runs")
    t, waves, _ = synthetic()
    waves["v(wck)"] = np.zeros_like(t)
    with pytest.raises(lane.LaneError, match="WCK"):
        measure_at_end(t, waves, VDD)


def test_missing_vector_fails():
    print("lane: missing vector")
    t, waves, _ = synthetic()
    del waves["v(d7)"]
    with pytest.raises(KeyError):
        measure_at_end(t, waves, VDD)


# Settled bias (supply current of the first and last quarters)

@pytest.mark.parametrize("rise, fails", [(0.004, False), (0.05, True), (-0.05, True)])
def test_ramping_supply_current_fails_the_settling_check(rise, fails):
    print(f"lane: supply current ramping by {rise * 100:+.1f} % over the run")
    t, waves, _ = synthetic()
    ramp = 1 + rise * t / t[-1]
    waves["i(vdd)"] = waves["i(vdd)"] * ramp
    waves["i(vrx)"] = waves["i(vrx)"] * ramp
    figures, first, _, failures = measure_at_end(t, waves, VDD)

    # Quarter means of a linear ramp differ by three quarters of its rise over the window
    window = lane.COMPARED_BITS * lane.UI
    start_level = 1 + rise * (first + window / 8) / t[-1]
    expected = abs(rise) * 0.75 * window / t[-1] / start_level * 100
    assert figures["supply_drift_pct"] == pytest.approx(expected, rel=0.01)
    assert any("supply current" in failure for failure in failures) == fails


# Compared bits and the end of the transient

def test_short_transient_counts_the_bits_it_compared_and_fails():
    print("lane: transient that ends 2 ns early")
    t, waves, _ = synthetic(stop=STOP - 2e-9)
    figures, first, _, failures = measure_at_end(t, waves, VDD)
    assert figures["bits"] == int(np.floor((t[-1] - first) / lane.UI + 1e-9)) - 1
    assert figures["bits"] < 127
    assert any("ended at" in failure for failure in failures)


def test_sent_bits_that_break_the_prbs7_recurrence_fail():
    print("lane: sent stream with one wrong bit")
    _, _, stream = synthetic()
    damaged = list(stream)
    damaged[5 * lane.WORD_BITS + 3] ^= 1
    t, waves, _ = synthetic(stream=damaged)
    with pytest.raises(lane.LaneError, match="PRBS7"):
        measure_at_end(t, waves, VDD)


# ngspice runs that fail

def stand_in_ngspice(tmp_path, monkeypatch, log_text, status):
    # Put a stand-in ngspice first on PATH that prints log_text and exits with status
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log_text}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "lane.sp").write_text("* lane\n.end\n")


@pytest.mark.parametrize("log_text", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.2e-09, timestep = 1.25e-22: trouble with node xdut.n1\n"
    "tran simulation(s) aborted",
    "Error: no such vector v(rxp)",
])
def test_aborted_run_that_exits_zero_fails(tmp_path, monkeypatch, log_text):
    print("lane: stand-in ngspice that aborts and exits 0")
    stand_in_ngspice(tmp_path, monkeypatch, log_text, 0)
    with pytest.raises(lane.LaneError, match="exit 0"):
        lane.run_ngspice(tmp_path, "lane.sp")


def test_clean_stand_in_run_passes(tmp_path, monkeypatch):
    print("lane: stand-in ngspice that finishes")
    stand_in_ngspice(tmp_path, monkeypatch, "Total analysis time (seconds) = 1.0", 0)
    assert "Total analysis time" in lane.run_ngspice(tmp_path, "lane.sp")


def test_nonzero_exit_fails(tmp_path, monkeypatch):
    print("lane: stand-in ngspice that exits 1")
    stand_in_ngspice(tmp_path, monkeypatch, "", 1)
    with pytest.raises(lane.LaneError, match="exit 1"):
        lane.run_ngspice(tmp_path, "lane.sp")


def test_runaway_run_is_stopped_at_its_cpu_limit(tmp_path, monkeypatch):
    print("lane: stand-in ngspice that spins past a CPU limit of 1 s")
    stand_in_ngspice(tmp_path, monkeypatch, "", 0)
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n[ \"$(ulimit -t)\" = unlimited ] && ulimit -t 20\n"
                                              "while :; do :; done\n")
    monkeypatch.setattr(lane, "NGSPICE_CPU_S", 1)
    with pytest.raises(lane.LaneError, match="ngspice -b lane.sp was stopped by SIGXCPU at its CPU limit of 1 s"):
        lane.run_ngspice(tmp_path, "lane.sp")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("lane: no ngspice on PATH")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "prlimit").symlink_to(shutil.which("prlimit"))
    monkeypatch.setenv("PATH", str(bin_folder))
    with pytest.raises(lane.LaneError, match="ngspice is not found"):
        lane.run_ngspice(tmp_path, "lane.sp")


# Far-end file and eye plot

def test_far_end_file_keeps_close_time_points(tmp_path):
    print("lane: far-end waveform with time points 10 fs apart")
    t, waves, stream = synthetic()
    crowded = t.copy()
    crowded[5000] = crowded[4999] + 1e-14
    figures, first, sent, _ = measure_at_end(crowded, waves, VDD)
    lane.write_eye(tmp_path, crowded, waves, first, sent, "synthetic lane")
    written = np.loadtxt(tmp_path / "far_end.dat", skiprows=1)
    assert np.all(np.diff(written[:, 0]) > 0)
    assert written[5000, 0] - written[4999, 0] == pytest.approx(1e-14, rel=1e-3)
    assert (tmp_path / "eye.png").stat().st_size > 1000


def test_eye_plot_that_cannot_be_written_fails(tmp_path):
    print("lane: eye plot into a missing folder")
    t, waves, _ = synthetic()
    _, first, sent, _ = measure_at_end(t, waves, VDD)
    with pytest.raises((lane.LaneError, OSError)):
        lane.write_eye(tmp_path / "missing", t, waves, first, sent, "synthetic lane")


def test_eye_plot_of_a_garbled_waveform_fails(tmp_path):
    print("lane: eye plot of a far end that runs backwards in time")
    t, waves, _ = synthetic()
    _, first, sent, _ = measure_at_end(t, waves, VDD)
    backwards = t.copy()
    backwards[9000] = backwards[8990]
    with pytest.raises(lane.LaneError, match="eye plot"):
        lane.write_eye(tmp_path, backwards, waves, first, sent, "synthetic lane")


# Deck

def test_deck_refuses_too_many_units():
    print("lane: tap codes over 32 units")
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    with pytest.raises(lane.LaneError, match="32 units"):
        lane.lane_deck(corner, {"pre": 7, "main": 20, "post": 8}, 64)


NEW_TOP = (["CKP", "CKN"] + [f"D{bit}" for bit in range(32)] + [f"TRIM{bit}" for bit in range(6, -1, -1)]
           + ["SWAP", "PRECODE2", "PRECODE1", "PRECODE0"] + [f"MAINCODE{bit}" for bit in range(4, -1, -1)]
           + [f"POSTCODE{bit}" for bit in range(3, -1, -1)] + ["IREF", "WCK", "DCC_UP", "TXP", "TXN", "VDD", "VSS"])


def test_top_pins_connect_by_name_with_mid_trim():
    print("lane: pins of the seven-bit top, in a shuffled order")
    ports = list(reversed(NEW_TOP))
    nets, sources = lane.top_connections(ports, {"pre": 2, "main": 20, "post": 8}, VDD, 64)
    assert nets[ports.index("VSS")] == "0" and nets[ports.index("TXP")] == "txp"
    assert nets[ports.index("D17")] == "d17"
    levels = {line.split()[1]: float(line.split()[3]) for line in sources if line.startswith("V")}
    assert levels["trim6"] == VDD and all(levels[f"trim{bit}"] == 0 for bit in range(6))
    assert levels["swap"] == 0
    assert [levels[f"maincode{bit}"] for bit in range(5)] == [0, 0, VDD, 0, VDD]
    assert [levels[f"postcode{bit}"] for bit in range(4)] == [0, 0, 0, VDD]
    assert any(line.startswith("Cdcc_up dcc_up 0") for line in sources)


def test_top_pins_of_the_six_bit_top():
    print("lane: pins of the six-bit top without SWAP and DCC_UP")
    ports = [port for port in NEW_TOP if port not in ("TRIM6", "SWAP", "DCC_UP")]
    _, sources = lane.top_connections(ports, {"pre": 2, "main": 20, "post": 8}, VDD, 32)
    levels = {line.split()[1]: float(line.split()[3]) for line in sources if line.startswith("V")}
    assert levels["trim5"] == VDD and "trim6" not in levels and "swap" not in levels


def trim_pin_levels(ports, trim):
    _, sources = lane.top_connections(ports, {"pre": 2, "main": 20, "post": 8}, VDD, trim)
    levels = {line.split()[1]: float(line.split()[3]) for line in sources if line.startswith("V")}
    return [int(levels[f"trim{bit}"] == VDD) for bit in range(7)], levels["swap"]


@pytest.mark.parametrize("order", ["TRIM6 first", "TRIM0 first"])
def test_trim_code_reaches_its_pins(order):
    print(f"lane: trim codes 73 and 60 on the top's TRIM pins, {order}")
    ports = list(NEW_TOP)
    if order == "TRIM0 first":
        at = ports.index("TRIM6")
        ports[at:at + 7] = [f"TRIM{bit}" for bit in range(7)]

    # 73 is 1001001 and 60 is 0111100, so a reversed bit order or an inverted code shows
    bits, swap = trim_pin_levels(ports, 73)
    assert bits == [1, 0, 0, 1, 0, 0, 1] and swap == 0
    bits, _ = trim_pin_levels(ports, 60)
    assert bits == [0, 0, 1, 1, 1, 1, 0]
    assert trim_pin_levels(ports, 127)[0] == [1] * 7 and trim_pin_levels(ports, 0)[0] == [0] * 7


@pytest.mark.parametrize("trim", [128, -1, 64.5, "64", None, True])
def test_trim_code_out_of_range_fails(trim):
    print(f"lane: trim code {trim!r} on a seven-bit top")
    with pytest.raises(lane.LaneError, match="trim code"):
        lane.top_connections(list(NEW_TOP), {"pre": 2, "main": 20, "post": 8}, VDD, trim)


def test_deck_carries_the_trim_code():
    print("lane: deck at trim code 68")
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    lines = lane.lane_deck(corner, lane.FIRST_CUT, 68).splitlines()
    levels = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("Vtrim")}
    assert [int(levels[f"Vtrim{bit}"] == VDD) for bit in range(7)] == [0, 0, 1, 0, 0, 0, 1]
    assert "Vswap swap 0 0" in lines


@pytest.mark.parametrize("figures, fails", [({"trim_code": 68}, False), ({"trim_code": 68.0}, False),
                                            ({}, True), ({"trim_code": 200}, True), ({"trim_code": 67.5}, True)])
def test_model_trim_is_read_and_checked(figures, fails):
    print(f"lane: the model's trim figures {figures}")
    if fails:
        with pytest.raises(lane.LaneError):
            lane.model_trim({"figures": figures})
    else:
        assert lane.model_trim({"figures": figures}) == 68


@pytest.mark.parametrize("change, match", [
    (lambda ports: ports + ["SPARE"], "does not know"),
    (lambda ports: [port for port in ports if port != "D5"], "lacks"),
    (lambda ports: [port for port in ports if port != "TRIM3"], "TRIMn"),
])
def test_unknown_or_missing_top_pins_fail(change, match):
    print(f"lane: top pins that must fail ({match})")
    with pytest.raises(lane.LaneError, match=match):
        lane.top_connections(change(list(NEW_TOP)), {"pre": 2, "main": 20, "post": 8}, VDD, 64)


def test_clock_source_has_the_pulse_edges():
    print("lane: B-source clock levels and crossings")
    expression = lane.clock_source("Bckp", "ckp", False).split("V=", 1)[1].replace("{vdd}", "1")
    expression = expression.replace("min(", "np.minimum(").replace("max(", "np.maximum(")
    expression = expression.replace("abs(", "np.abs(").replace("floor(", "np.floor(")
    t = np.arange(0, 4 * lane.CK_PERIOD, 0.1e-12)
    level = eval(expression, {"np": np, "time": t})
    assert level[0] == pytest.approx(0, abs=1e-6)
    rising = lane.measure.crossing_times(t, level, 0.5, "rising")
    falling = lane.measure.crossing_times(t, level, 0.5, "falling")
    assert rising[:2] == pytest.approx([lane.CLOCK_EDGE_S / 2, lane.CK_PERIOD + lane.CLOCK_EDGE_S / 2], abs=1e-14)
    assert falling[0] == pytest.approx(lane.CK_PERIOD / 2 + lane.CLOCK_EDGE_S / 2, abs=1e-14)
    edge = lane.measure.crossing_times(t, level, 0.8, "rising")[0] - lane.measure.crossing_times(t, level, 0.2, "rising")[0]
    assert edge == pytest.approx(10e-12, abs=0.05e-12)


# Model comparison

def test_comparison_settings_avoid_the_chosen_codes():
    print("lane: settings compared with the model")
    assert lane.comparison_settings({"pre": 1, "main": 21, "post": 9}) == [
        {"pre": 1, "main": 21, "post": 9}, lane.AWAY, lane.FIRST_CUT]
    assert lane.comparison_settings(lane.AWAY) == [lane.AWAY, lane.FIRST_CUT, lane.SPARE]
    assert lane.comparison_settings(lane.FIRST_CUT) == [lane.FIRST_CUT, lane.AWAY, lane.SPARE]


@pytest.mark.parametrize("transistor, model", [((40.0, 50.0, 30.0), (44.0, 75.0, 30.0)),
                                               ((30.0, 50.0, 40.0), (30.0, 75.0, 44.0))])
def test_model_error_is_the_worst_of_three(transistor, model):
    print(f"lane: model eyes {model} against transistor eyes {transistor}")
    settings = [lane.FIRST_CUT, lane.AWAY, lane.SPARE]
    results = [({"eye_height_mv": eye, "eye_width_ui": eye / 100, "errors": 0, "bits": 160, "supply_drift_pct": 0.1},
                [])
               for eye in transistor]
    model_widths = [eye / 200 for eye in model]
    figures, failures = lane.lane_figures(results, settings, 100.0, 50.0, list(model), model_widths=model_widths)
    assert figures["model_error_pct"] == pytest.approx(50.0)
    assert figures["model_eye_mv_s2"] == pytest.approx(75.0)
    assert figures["eye_mv_s1"] == pytest.approx(transistor[0])
    assert [figures[f"eye_width_ui_s{index}"] for index in (1, 2, 3)] == pytest.approx([eye / 100 for eye in transistor])
    assert [figures[f"model_eye_width_ui_s{index}"] for index in (1, 2, 3)] == pytest.approx(model_widths)
    assert figures["cpu_s_per_bit"] == pytest.approx(2.0)
    assert failures == []


def test_closed_transistor_eye_fails_the_comparison():
    print("lane: model compared with a closed eye")
    settings = [lane.FIRST_CUT, lane.AWAY, lane.SPARE]
    results = [({"eye_height_mv": eye, "eye_width_ui": 0.5, "errors": 0, "bits": 160, "supply_drift_pct": 0.1}, [])
               for eye in (40.0, -3.0, 30.0)]
    _, failures = lane.lane_figures(results, settings, 100.0, 50.0, [40.0, 10.0, 30.0])
    assert any("closed" in failure for failure in failures)


def test_lane_mode_without_the_model_fails_clearly(monkeypatch, capsys, tmp_path):
    print("lane: --lane with no model module")
    monkeypatch.setattr(lane, "ROOT", tmp_path)
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": "/nonexistent",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--lane"]) == 1
    assert "model" in capsys.readouterr().err


def test_model_mode_prints_the_model_figures(monkeypatch, capsys, tmp_path):
    print("lane: --model with a stand-in model module")
    seen = {}

    def run_model(corner, folder, settings):
        seen.update(corner=corner["corner"], folder=folder, settings=settings)
        return {"figures": {"eye_height_mv": 51.5, "pre_code": 1}, "chosen": {"pre": 1, "main": 21, "post": 9},
                "eye_mv": []}

    monkeypatch.setitem(sys.modules, "benches.model_bench", types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "model_module", lambda: sys.modules["benches.model_bench"])
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665"}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--model"]) == 0
    out = capsys.readouterr().out
    assert "eye_height_mv = 51.5" in out and "pre_code = 1" in out
    assert seen["corner"] == "ss" and seen["folder"] == tmp_path / "model"


@pytest.mark.parametrize("wscale, runs, error", [("1", 3, 25.0), ("1.0", 3, 25.0), ("2", 1, 10.0), ("3", 1, 10.0)])
def test_lane_mode_runs_three_settings_except_in_a_wire_study(monkeypatch, tmp_path, wscale, runs, error):
    print(f"lane: --lane at wscale={wscale}")
    seen = {}

    def run_model(corner, folder, settings):
        return {"figures": {"eye_height_mv": 44.0, "eye_width_ui": 0.8, "trim_code": 73, "channel_length": 1.0,
                            "pulse_record_ui": 141},
                "chosen": {"pre": 1, "main": 21, "post": 9},
                "eye_mv": [30.0, 40.0, 45.0], "eye_width_ui": [0.6, 0.7, 0.75]}

    def run_lane(corner, settings, trim, *args, **kwargs):
        seen.update(settings=settings, trim=trim, record=args[0])
        found = {"eye_height_mv": 40.0, "eye_width_ui": 0.5, "errors": 0, "bits": 128, "supply_drift_pct": 0.1}
        return [(dict(found), []) for _ in settings], 10.0, 250.0 * len(settings)

    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "run_lane", run_lane)
    corner = {"corner": "ss", "process": "ss", "vdd": 0.665, "dir": tmp_path, "wscale": wscale, "channel_length": 1.0}
    figures, failures = lane.run_with_model(corner)
    assert len(seen["settings"]) == runs and seen["trim"] == 73 and figures["trim_code"] == 73
    assert seen["settings"][0] == {"pre": 1, "main": 21, "post": 9}
    assert not failures
    assert [name for name in figures if name.startswith("model_error")] == ["model_error_pct"]

    # The chosen setting's model eye of 44 mV is 10 % off the transistors' 40 mV, and the
    # 30 mV of the setting away from the optimum 25 %, so only a three-setting run reads 25 %
    assert seen["record"] == 141 and figures["pulse_record_ui"] == 141
    assert figures["model_eye_mv_s1"] == 44.0 and figures["model_eye_width_ui_s1"] == 0.8
    assert figures["model_error_pct"] == pytest.approx(error)
    if runs == 3:
        assert figures["model_eye_mv_s2"] == 30.0 and figures["model_eye_mv_s3"] == 40.0
        assert [figures[f"model_eye_width_ui_s{index}"] for index in (1, 2, 3)] == [0.8, 0.6, 0.7]
    else:
        assert "model_eye_mv_s2" not in figures and "model_eye_width_ui_s2" not in figures


def test_codes_mode_takes_the_trim_from_the_model_or_the_option(monkeypatch, tmp_path, capsys):
    print("lane: --codes at the model's trim code, then at --trim 70")
    seen = {}

    def run_model(corner, folder, settings):
        seen["model_runs"] = seen.get("model_runs", 0) + 1
        return {"figures": {"trim_code": 58, "channel_length": 1.0, "pulse_record_ui": 139},
                "chosen": {"pre": 1, "main": 21, "post": 9}, "eye_mv": []}

    def run_lane(corner, settings, trim, record, *args, **kwargs):
        seen["trim"] = trim
        seen["record"] = record
        found = {"eye_height_mv": 40.0, "eye_width_ui": 0.5, "errors": 0, "bits": 128, "supply_drift_pct": 0.1}
        return [(dict(found), []) for _ in settings], 10.0, 250.0

    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "run_lane", run_lane)
    monkeypatch.setattr(lane, "launch_ps", lambda process: 268)
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665"}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--codes", "1,22,9"]) == 0
    assert seen == {"model_runs": 1, "trim": 58, "record": 139} and "trim_code = 58" in capsys.readouterr().out

    # Without the model the windows take the stated record
    assert lane.main(["--codes", "1,22,9", "--trim", "70"]) == 0
    assert seen == {"model_runs": 1, "trim": 70, "record": lane.DEFAULT_RECORD_UI}
    assert f"pulse_record_ui = {lane.DEFAULT_RECORD_UI}" in capsys.readouterr().out
    assert lane.main(["--codes", "1,22,9", "--trim", "128"]) == 1
    with pytest.raises(SystemExit):
        lane.main(["--lane", "--trim", "70"])


def test_deck_starts_from_its_operating_point():
    print("lane: deck that starts from the operating point of the whole lane")
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    deck = lane.lane_deck(corner, lane.FIRST_CUT, 64)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert "rshunt=1e9" in deck and ".ic" not in deck
    assert "PULSE" not in deck and "PWL" not in deck
    assert "Xchannel txp txn rxp rxn channel" in deck


RUSAGE = """Total iterations = 29522
Transient iterations = 28514
Circuit Equations = 4936
Transient timepoints = 7871
Accepted timepoints = 7313
Rejected timepoints = 558
Transient iterations for the last time point = 0"""


def test_deck_keeps_the_default_trtol_beside_the_word_source():
    print("lane: deck that sets xtrtol, and loosens its tolerances after the operating point")
    corner = {"corner": "ff", "process": "ff", "vdd": VDD, "header": "h", "netlist": "n"}
    lines = lane.lane_deck(corner, lane.FIRST_CUT, 64).splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    steps = ["set strict_errorhandling", "set xtrtol=7", "stop when time > 1e-12", "run", "delete all",
             "option reltol=5e-3 vntol=1e-4 abstol=1e-9", "resume", "rusage all"]
    assert [control.index(step) for step in steps] == sorted(control.index(step) for step in steps)
    options = [line for line in lines if line.startswith(".options")]
    assert options == [".options klu reltol=3e-3 vntol=1e-5 rshunt=1e9 gmin=1e-10"]
    assert [line for line in lines if line.startswith(".tran")] == [".tran 1p 1.04e-08 0 1.5e-12"]


PAUSED = ("40: condition met: stop  when time > 1e-12\n"
          "doAnalyses: Too many iterations without convergence\n\n"
          "run simulation interrupted\n")


@pytest.mark.parametrize("log_text, fails", [
    (PAUSED + "Total analysis time (seconds) = 1.0", False),
    (PAUSED + PAUSED + "Total analysis time (seconds) = 1.0", True),
    (PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 3.2e-09\ntran simulation(s) aborted", True),
])
def test_one_pause_for_the_tolerances_passes_and_any_other_fails(tmp_path, monkeypatch, log_text, fails):
    print(f"lane: stand-in ngspice log with {log_text.count('interrupted')} pause(s), failing: {fails}")
    stand_in_ngspice(tmp_path, monkeypatch, log_text, 0)
    if fails:
        with pytest.raises(lane.LaneError, match="exit 0"):
            lane.run_ngspice(tmp_path, "lane.sp")
    else:
        assert "Total analysis time" in lane.run_ngspice(tmp_path, "lane.sp")


def test_solver_counts_read_the_rusage_report():
    print("lane: time points, rejected points and iterations from an ngspice log")
    counts = lane.solver_counts("Note: run\n" + RUSAGE + "\n")
    assert counts == {"time_points": 7871, "rejected": 558, "iterations": 28514}


@pytest.mark.parametrize("change", [
    ("Rejected timepoints = 558", ""),
    ("Transient timepoints = 7871", "Transient timepoints = many"),
    ("Transient iterations = 28514", "Transient iterations = 2.8e4"),
])
def test_missing_or_garbled_solver_counts_fail(change):
    print(f"lane: ngspice log with '{change[0]}' changed to '{change[1]}'")
    with pytest.raises(lane.LaneError, match="no line"):
        lane.solver_counts(RUSAGE.replace(*change))


def test_failed_operating_point_is_retried_with_the_next_options(tmp_path, monkeypatch):
    print("lane: stand-in ngspice whose first operating point fails")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\nif grep -q 'rshunt=1e9' lane.sp; then\n"
                      "echo 'Error: The operating point could not be simulated successfully.'\n"
                      "echo 'run simulation(s) aborted'\nelse\n"
                      f"cat <<'EOF'\n{RUSAGE}\nEOF\nfi\nexit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(lane, "harness_text", lambda folder: "* word source\n")
    monkeypatch.setattr(lane, "write_spiceinit", lambda folder: None)
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    lane.run_setting(corner, tmp_path / "s1", lane.FIRST_CUT, 64)
    assert "rshunt=1e8" in (tmp_path / "s1" / "lane.sp").read_text()
    assert (tmp_path / "s1" / "lane_start1.log").is_file()

    # Every option failing fails the run
    script.write_text("#!/bin/sh\necho 'Error: The operating point could not be simulated successfully.'\nexit 0\n")
    with pytest.raises(lane.LaneError, match="ngspice failed"):
        lane.run_setting(corner, tmp_path / "s2", lane.FIRST_CUT, 64)


# Line length

@pytest.mark.parametrize("text, length", [(None, 1.0), ("1", 1.0), ("1.00", 1.0), ("1.25", 1.25), (" 0.8 ", 0.8),
                                          ("4", 4.0)])
def test_line_length_comes_from_the_model_variable(monkeypatch, text, length):
    print(f"lane: {lane.LENGTH_VARIABLE}={text!r}")
    assert lane.LENGTH_VARIABLE == model_bench.CHANNEL_LENGTH_VARIABLE
    if text is not None:
        monkeypatch.setenv(lane.LENGTH_VARIABLE, text)
    assert lane.channel_length() == length
    assert model_bench.channel_length() == length


@pytest.mark.parametrize("text, match", [("", "set but empty"), ("  ", "set but empty"), ("long", "not a number"),
                                         ("1.2.5", "not a number"), ("0", "out of range"), ("-1.25", "out of range"),
                                         ("-0", "out of range"), ("nan", "out of range"), ("inf", "out of range"),
                                         ("4.5", "out of range")])
def test_line_length_refuses_a_missing_garbled_or_out_of_range_value(monkeypatch, text, match):
    print(f"lane: {lane.LENGTH_VARIABLE}={text!r} must be refused")
    monkeypatch.setenv(lane.LENGTH_VARIABLE, text)
    with pytest.raises(lane.LaneError, match=match) as error:
        lane.channel_length()
    assert lane.LENGTH_VARIABLE in str(error.value)

    # The model refuses every such line too, except an empty one, which it reads as the 14 dB line
    if text.strip():
        with pytest.raises(model_bench.ModelError):
            model_bench.channel_length()


@pytest.mark.parametrize("text", ["", "0", "-2", "long"])
def test_lane_refuses_a_bad_line_before_the_model_runs(monkeypatch, capsys, tmp_path, text):
    print(f"lane: --lane with {lane.LENGTH_VARIABLE}={text!r}")

    def run_model(corner, folder, settings):
        raise AssertionError("the model ran on a refused line")

    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7",
                        lane.LENGTH_VARIABLE: text}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--lane"]) == 1
    assert lane.LENGTH_VARIABLE in capsys.readouterr().err


@pytest.mark.parametrize("length", [1.25, 0.8])
def test_deck_puts_the_line_length_on_the_channel_alone(length):
    print(f"lane: deck on a line {length} times the 14 dB line")
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    default = lane.lane_deck(corner, lane.FIRST_CUT, 64).splitlines()
    assert lane.lane_deck(dict(corner, channel_length=1.0), lane.FIRST_CUT, 64).splitlines() == default
    longer = lane.lane_deck(dict(corner, channel_length=length), lane.FIRST_CUT, 64).splitlines()
    changed = [(before, after) for before, after in zip(default, longer) if before != after]
    assert len(longer) == len(default)
    assert changed == [("* bastap lane at tt, trim code 64",
                        f"* bastap lane at tt, trim code 64, line {length:g} times the 14 dB line"),
                       ("Xchannel txp txn rxp rxn channel", f"Xchannel txp txn rxp rxn channel length={length:g}")]


@pytest.mark.parametrize("length, extra_ns", [(1.0, 0.0), (0.8, 0.0), (1.25, 0.3), (2.0, 1.2)])
def test_longer_line_runs_longer_by_its_added_delay(length, extra_ns):
    print(f"lane: stop time on a line {length} times the 14 dB line")
    assert lane.lane_stop(length) == pytest.approx(lane.STOP_S + extra_ns * 1e-9, abs=1e-15)


@pytest.mark.parametrize("figures, match", [({"channel_length": 1.0}, "1.25"), ({}, "no channel_length"),
                                            ({"channel_length": "long"}, "no channel_length")])
def test_model_on_another_line_than_the_lane_fails(figures, match):
    print(f"lane: model figures {figures} against a lane line of 1.25")
    with pytest.raises(lane.LaneError, match=match):
        lane.check_model_line({"figures": figures}, 1.25)
    lane.check_model_line({"figures": {"channel_length": 1.25}}, 1.25)


def test_lane_runs_the_model_line_and_prints_it(monkeypatch, capsys, tmp_path):
    print("lane: --codes on a line 1.25 times the 14 dB line")
    seen = {}

    def run_model(corner, folder, settings):
        seen["model_line"] = os.environ[lane.LENGTH_VARIABLE]
        return {"figures": {"trim_code": 58, "channel_length": 1.25, "pulse_record_ui": 160},
                "chosen": {"pre": 1, "main": 21, "post": 9}, "eye_mv": []}

    def run_lane(corner, settings, trim, record, *args, **kwargs):
        seen.update(length=corner["channel_length"], record=record)
        found = {"eye_height_mv": 40.0, "eye_width_ui": 0.5, "errors": 0, "bits": 128, "supply_drift_pct": 0.1}
        return [(dict(found), []) for _ in settings], 10.0, 250.0

    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "run_lane", run_lane)
    monkeypatch.setattr(lane, "launch_ps", lambda process: 268)
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7",
                        lane.LENGTH_VARIABLE: "1.25"}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--codes", "1,22,9"]) == 0
    out = capsys.readouterr().out
    assert "lane: channel 1.25 times the 14 dB line" in out and "channel_length = 1.25" in out
    assert seen == {"model_line": "1.25", "length": 1.25, "record": 160}


# One transient: tap writes and the compared windows

LAUNCH_TT = 220e-12
SETTINGS = [{"pre": 1, "main": 22, "post": 9}, lane.AWAY, lane.FIRST_CUT]


def latest_write(request, launch=LAUNCH_TT):
    return request + lane.WRITE_EDGE_S + lane.WORD_PERIOD + launch


@pytest.mark.parametrize("record, length", [(143, 1.0), (139, 1.0), (160, 1.25)])
def test_windows_start_one_pulse_record_after_their_data_arrive(record, length):
    print(f"lane: schedule of three settings with a pulse record of {record} UI on a line {length} times as long")
    schedule = lane.plan_schedule(3, record, length, LAUNCH_TT)
    ui, span = lane.UI, lane.COMPARED_BITS * lane.UI

    # Every window starts on the bench clock's grid
    assert all(abs(first / ui - round(first / ui)) < 1e-6 for first in schedule.windows)

    # The first window starts a record after the first bit's latest arrival, within one UI
    arrival = lane.FIRST_ARRIVAL_S + (length - 1) * lane.LINE_DELAY_S
    assert -1e-15 <= schedule.windows[0] - arrival - record * ui < ui

    # Each write reaches the far end after the window before it and its guard UI, at the earliest, and
    # the next window starts a record after the write's latest arrival
    for index in (1, 2):
        request = schedule.requests[index - 1]
        earliest = request + LAUNCH_TT + lane.EARLIEST_FAR_END_S * length
        assert earliest == pytest.approx(schedule.windows[index - 1] + span + ui, abs=1e-15)
        arrived = latest_write(request) + lane.LATEST_FAR_END_S * length
        assert -1e-15 <= schedule.windows[index] - arrived - record * ui < ui
    assert schedule.stop == pytest.approx(schedule.windows[2] + span + lane.TAIL_S, abs=1e-15)


def test_schedule_of_a_known_record():
    print("lane: windows of a 143 UI record at tt, worked by hand")
    schedule = lane.plan_schedule(3, 143, 1.0, LAUNCH_TT)
    first = np.ceil((lane.FIRST_ARRIVAL_S + 143 * lane.UI) / lane.UI - 1e-6) * lane.UI
    request = first + 129 * lane.UI - lane.EARLIEST_FAR_END_S - 220e-12
    second = np.ceil((request + 20e-12 + 1.28e-9 + 220e-12 + lane.LATEST_FAR_END_S + 143 * lane.UI)
                     / lane.UI - 1e-6) * lane.UI
    assert schedule.requests[0] == pytest.approx(request, abs=1e-15)
    assert schedule.windows[:2] == pytest.approx((first, second), abs=1e-15)

    # With the constants of the 14 dB line, the windows start at 8.72 and 21.20 ns
    assert (lane.FIRST_ARRIVAL_S, lane.EARLIEST_FAR_END_S, lane.LATEST_FAR_END_S) == (3.0e-9, 1.0e-9, 1.3e-9)
    assert schedule.windows == pytest.approx((8.72e-9, 21.20e-9, 33.68e-9), abs=1e-15)
    assert schedule.stop == pytest.approx(39.10e-9, abs=1e-15)
    assert schedule.record_ui == 143 and len(schedule.requests) == 2

    # One setting runs to the end of its window, with no write
    alone = lane.plan_schedule(1, 143, 1.0, LAUNCH_TT)
    assert alone.requests == () and alone.windows == (first,)
    assert alone.stop == pytest.approx(first + 128 * lane.UI + lane.TAIL_S, abs=1e-15)


@pytest.mark.parametrize("record", [0, -5, 142.5, "143", True, None])
def test_schedule_refuses_a_record_that_is_not_a_whole_number_of_ui(record):
    print(f"lane: schedule with a pulse record of {record!r}")
    with pytest.raises(lane.LaneError, match="pulse record"):
        lane.plan_schedule(3, record, 1.0, LAUNCH_TT)


@pytest.mark.parametrize("figures, record", [({"pulse_record_ui": 143}, 143), ({"pulse_record_ui": 139.0}, 139)])
def test_pulse_record_is_read_from_the_model(figures, record):
    print(f"lane: model figures {figures}")
    assert lane.record_from_model({"figures": figures}) == record


@pytest.mark.parametrize("figures, match", [({}, "no pulse_record_ui"), ({"pulse_record_ui": "143"}, "whole number"),
                                            ({"pulse_record_ui": 0}, "whole number"),
                                            ({"pulse_record_ui": 241}, "whole number"),
                                            ({"pulse_record_ui": 142.5}, "whole number"),
                                            ({"pulse_record_ui": True}, "whole number")])
def test_missing_or_garbled_pulse_record_fails(figures, match):
    print(f"lane: model figures {figures}")
    with pytest.raises(lane.LaneError, match=match):
        lane.record_from_model({"figures": figures})


def test_lane_mode_without_a_pulse_record_fails(monkeypatch, tmp_path):
    print("lane: --lane on a model that printed no pulse record")

    def run_model(corner, folder, settings):
        return {"figures": {"eye_height_mv": 44.0, "eye_width_ui": 0.8, "trim_code": 73, "channel_length": 1.0},
                "chosen": {"pre": 1, "main": 21, "post": 9}, "eye_mv": [30.0, 40.0, 45.0],
                "eye_width_ui": [0.6, 0.7, 0.75]}

    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "run_lane", lambda *args, **kwargs: pytest.fail("the lane ran without a record"))
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "dir": tmp_path, "channel_length": 1.0}
    with pytest.raises(lane.LaneError, match="pulse_record_ui"):
        lane.run_with_model(corner)


def test_the_code_requests_switch_at_the_stated_times():
    print("lane: deck of three settings with two writes")
    corner = {"corner": "tt", "process": "tt", "vdd": VDD, "header": "h", "netlist": "n"}
    schedule = lane.plan_schedule(3, 143, 1.0, LAUNCH_TT)
    writes = list(zip(schedule.requests, SETTINGS[1:]))
    lines = lane.lane_deck(corner, SETTINGS[0], 64, schedule.stop, (), lane.START_OPTIONS[0], writes).splitlines()

    # Each code pin has a request whose levels follow the settings' bits at the request times
    requests = {line.split()[0]: line for line in lines if line.startswith("Vrequest_")}
    assert len(requests) == 13
    for name, width in lane.TAP_BITS.items():
        for bit in range(width):
            pin = f"{lane.TAP_FIELDS[name].lower()}{bit}"
            points = re.search(r"PWL\((.*)\)", requests[f"Vrequest_{pin}"]).group(1).split()
            times, levels = [float(value) for value in points[::2]], [float(value) for value in points[1:][::2]]
            expected = [VDD * ((taps[name] >> bit) & 1) for taps in SETTINGS]
            assert times == pytest.approx([0, schedule.requests[0], schedule.requests[0] + 20e-12,
                                           schedule.requests[1], schedule.requests[1] + 20e-12], abs=1e-16)
            assert levels == pytest.approx([expected[0], expected[0], expected[1], expected[1], expected[2]])

    # The marker changes at every write, and no code pin keeps a static source
    marker = re.search(r"PWL\((.*)\)", requests["Vrequest_code_write"]).group(1).split()[1::2]
    assert [float(level) for level in marker] == pytest.approx([0, 0, VDD, VDD, 0])
    assert not [line for line in lines if re.match(r"V(pre|main|post)code\d ", line)]
    assert "v(code_write)" in next(line for line in lines if line.startswith(".save"))

    # The registers load on WCK and cross mid-rail one launch delay after it
    assert any(line.startswith("Acode_sense [wck ") for line in lines)
    delays = {re.search(r"clk_delay=(\S+)", line).group(1) for line in lines if "d_dff" in line}
    assert [float(delay) for delay in delays] == pytest.approx([LAUNCH_TT - 12e-12])


def test_code_registers_refuse_a_schedule_that_does_not_fit():
    print("lane: code registers with too few or unordered requests")
    with pytest.raises(lane.LaneError, match="request"):
        lane.code_registers(SETTINGS, [15e-9], 220, VDD)
    with pytest.raises(lane.LaneError, match="request"):
        lane.code_registers(SETTINGS, [20e-9, 15e-9], 220, VDD)
    with pytest.raises(lane.LaneError, match="32 units"):
        lane.code_registers([SETTINGS[0], {"pre": 7, "main": 20, "post": 8}], [15e-9], 220, VDD)


def test_a_code_register_writes_one_launch_after_the_next_wck_rise(tmp_path):
    print("lane: code registers in ngspice, requested between WCK edges")

    # WCK rises through mid-rail at 105 ps and every 1.28 ns after, and falls 640 ps after each rise
    request = 1.5e-9
    lines = lane.code_registers([{"pre": 0, "main": 1, "post": 0}, {"pre": 1, "main": 0, "post": 0}],
                                [request], 220, VDD)
    deck = ["* code registers", f".param vdd={VDD}",
            "Vwck wck 0 PULSE(0 0.7 100p 10p 10p 630p 1.28n)", *lines,
            *[f"R{pin} {pin} 0 1meg" for pin in ("precode0", "maincode0", "code_write")],
            ".tran 1p 5n", ".control", "run",
            "meas tran pre_rise when v(precode0)=0.35 rise=1",
            "meas tran main_fall when v(maincode0)=0.35 fall=1",
            "meas tran marker when v(code_write)=0.35 rise=1",
            "meas tran edge_start when v(precode0)=0.14 rise=1",
            "meas tran edge_end when v(precode0)=0.56 rise=1",
            "print v(precode0)[0] v(maincode0)[0]", ".endc", ".end"]
    log = run(tmp_path, "\n".join(deck) + "\n")

    # The request at 1.5 ns waits for the rise at 2.665 ns; a falling-edge register would take 2.025 ns
    expected = 2.665e-9 + 220e-12
    for name in ("pre_rise", "main_fall", "marker"):
        assert figure(log, name) == pytest.approx(expected, abs=1.5e-12)
    assert figure(log, "edge_end") - figure(log, "edge_start") == pytest.approx(12e-12, abs=1e-12)
    assert figure(log, "v(precode0)[0]") == pytest.approx(0, abs=1e-6)
    assert figure(log, "v(maincode0)[0]") == pytest.approx(VDD, abs=1e-6)


def marker_wave(t, writes):
    return ramp_wave(t, [write - 10e-12 for write in writes],
                     [VDD * (index % 2) for index in range(len(writes) + 1)], 20e-12)


def test_write_times_are_read_from_the_marker():
    print("lane: writes read from the code_write marker")
    schedule = lane.plan_schedule(3, 143, 1.0, LAUNCH_TT)
    t = np.arange(0, schedule.stop, STEP)
    writes = [request + 0.7e-9 for request in schedule.requests]
    found = lane.write_times(t, {"v(code_write)": marker_wave(t, writes)}, VDD, schedule, LAUNCH_TT)
    assert found == pytest.approx(writes, abs=0.1e-12)

    # A missing write, or one outside its request's WCK period, fails
    with pytest.raises(lane.LaneError, match="wrote 1 times"):
        lane.write_times(t, {"v(code_write)": marker_wave(t, writes[:1])}, VDD, schedule, LAUNCH_TT)
    for moved in ([schedule.requests[0] - 0.1e-9, writes[1]], [writes[0], schedule.requests[1] + 1.6e-9]):
        with pytest.raises(lane.LaneError, match="outside its request"):
            lane.write_times(t, {"v(code_write)": marker_wave(t, moved)}, VDD, schedule, LAUNCH_TT)


@pytest.mark.parametrize("first_bit, fails", [(143, False), (142, True)])
def test_first_window_needs_a_whole_record_after_the_first_sent_bit(first_bit, fails):
    print(f"lane: setting 1's window from sent bit {first_bit} with a record of 143 UI")
    schedule = lane.plan_schedule(2, 143, 1.0, LAUNCH_TT)
    figures = {"first_sent_bit": first_bit, "bits": 128}
    failures = lane.check_schedule(schedule, 0, figures, 9e-9, [20e-9])
    assert any("pulse record of 143 UI" in failure for failure in failures) == fails


@pytest.mark.parametrize("after_ui, fails", [(143, False), (143.5, False), (142.5, True), (-143, True)])
def test_later_window_needs_a_whole_record_after_its_write(after_ui, fails):
    print(f"lane: setting 2's first bit leaves the pad {after_ui} UI after its write")
    schedule = lane.plan_schedule(2, 143, 1.0, LAUNCH_TT)
    write = 17e-9
    figures = {"first_sent_bit": 700, "bits": 128}
    failures = lane.check_schedule(schedule, 1, figures, write + after_ui * lane.UI, [write])
    assert any("after its write" in failure for failure in failures) == fails


@pytest.mark.parametrize("spare_ui, fails", [(1, False), (0, False), (-1, True)])
def test_window_must_leave_the_pad_before_the_next_write(spare_ui, fails):
    print(f"lane: setting 1's last bit leaves the pad {spare_ui} UI before the next write")
    schedule = lane.plan_schedule(2, 143, 1.0, LAUNCH_TT)
    departure = 9e-9
    write = departure + (128 + spare_ui) * lane.UI
    failures = lane.check_schedule(schedule, 0, {"first_sent_bit": 200, "bits": 128}, departure, [write])
    assert any("at the write of setting 2" in failure for failure in failures) == fails


def synthetic_schedule(schedule, swings, currents, lag=1.2e-9, delay=0.5e-9):
    """A synthetic lane whose far end lags the pad by lag, with each setting's swing and supply currents.

    Each write takes effect delay after its request, at the pad at once and at the far end lag later.
    """
    t, waves, stream = synthetic(stop=schedule.stop)
    writes = [request + delay for request in schedule.requests]
    waves["v(code_write)"] = marker_wave(t, writes)

    # Scale each far-end bit by the swing of the setting that sent it
    start = FIRST_EDGE + lane.WORD_PERIOD + LATENCY + lag
    count = int((schedule.stop - start) / lane.UI)
    symbols = [0.0]
    for n in range(count):
        setting = int(np.searchsorted(writes, start + n * lane.UI - lag, side="right"))
        symbols.append(swings[setting] * (1 if stream[n] else -1))
    boundaries = [start + n * lane.UI - EDGE / 2 for n in range(count)]
    differential = ramp_wave(t, boundaries, symbols, EDGE)
    waves["v(rxp)"], waves["v(rxn)"] = VDD - 0.1 + differential / 2, VDD - 0.1 - differential / 2

    # Keep the pad ahead of the far end by the lag, at a fixed swing
    pad = ramp_wave(t, [boundary - lag for boundary in boundaries],
                    [0.0] + [SWING * (1 if stream[n] else -1) for n in range(count)], EDGE)
    waves["v(txp)"], waves["v(txn)"] = VDD - 0.1 + pad / 2, VDD - 0.1 - pad / 2

    # Step the slice's current at each write, and the termination's when the write arrives
    setting_at = np.searchsorted(writes, t, side="right")
    arrived_at = np.searchsorted(writes, t - lag, side="right")
    waves["i(vdd)"] = -np.array([currents[k][0] for k in range(len(swings))])[setting_at]
    waves["i(vrx)"] = -np.array([currents[k][1] for k in range(len(swings))])[arrived_at]
    return t, waves, writes


@pytest.mark.parametrize("swings", [(0.05, 0.03, 0.04), (0.04, 0.03, 0.05)])
def test_each_setting_is_measured_in_its_own_window(swings):
    print(f"lane: one synthetic transient of three settings with swings {swings} V")
    schedule = lane.plan_schedule(3, 100, 1.0, LAUNCH)
    currents = [(2e-3, 0.5e-3), (3e-3, 0.8e-3), (1e-3, 0.3e-3)]
    t, waves, writes = synthetic_schedule(schedule, swings, currents)
    results = lane.measure_settings(t, waves, VDD, schedule, LAUNCH)
    assert len(results) == 3
    for index, (figures, failures, _) in enumerate(results):
        assert failures == []
        assert figures["errors"] == 0 and figures["bits"] == lane.COMPARED_BITS
        assert figures["eye_height_mv"] == pytest.approx(2 * swings[index] * 1e3, rel=0.01)
        assert figures["window_ns"] == pytest.approx(schedule.windows[index] * 1e9)
        # The far end's bits cross at 4.1 ns and every UI after, half a UI off the window's grid
        assert figures["pad_to_far_end_ps"] == pytest.approx(1200 + 20, abs=1)
        assert figures["energy_pj"] == pytest.approx(VDD * sum(currents[index]) * lane.UI * 1e12, rel=1e-3)
        assert figures["latency_ui"] == pytest.approx((lane.WORD_PERIOD + LATENCY - LAUNCH) / lane.UI, abs=0.01)
        assert figures["first_sent_bit"] >= 100
        if index:
            assert figures["write_ns"] == pytest.approx(writes[index - 1] * 1e9, abs=1e-3)


def test_a_window_that_sees_the_next_write_fails():
    print("lane: a write requested 20 UI before its planned time")
    planned = lane.plan_schedule(2, 100, 1.0, LAUNCH)
    early = planned._replace(requests=(planned.requests[0] - 20 * lane.UI,))
    t, waves, _ = synthetic_schedule(early, (0.05, 0.03), [(2e-3, 0.5e-3)] * 2, delay=0.05e-9)
    results = lane.measure_settings(t, waves, VDD, early, LAUNCH)
    assert any("at the write of setting 2" in failure for failure in results[0][1])

    # The planned request passes, even when its write takes effect at once
    t, waves, _ = synthetic_schedule(planned, (0.05, 0.03), [(2e-3, 0.5e-3)] * 2, delay=0.05e-9)
    assert not any("at the write" in failure for failure in lane.measure_settings(t, waves, VDD, planned,
                                                                                  LAUNCH)[0][1])

    # A far end that lags the pad by less than the schedule allows fails too
    t, waves, _ = synthetic_schedule(planned, (0.05, 0.03), [(2e-3, 0.5e-3)] * 2, lag=0.8e-9, delay=0.05e-9)
    assert any("at the write of setting 2" in failure
               for failure in lane.measure_settings(t, waves, VDD, planned, LAUNCH)[0][1])


def test_a_transient_that_stops_before_the_last_window_fails():
    print("lane: one transient that ends 2 ns before its stop time")
    schedule = lane.plan_schedule(2, 100, 1.0, LAUNCH)
    t, waves, _ = synthetic_schedule(schedule, (0.05, 0.03), [(2e-3, 0.5e-3)] * 2)
    kept = t <= schedule.stop - 2e-9
    t, waves = t[kept], {name: wave[kept] for name, wave in waves.items()}
    results = lane.measure_settings(t, waves, VDD, schedule, LAUNCH)
    assert any("ended at" in failure for failure in results[1][1])
    assert results[1][0]["bits"] < 127

    # A transient that ends before the last window begins cannot measure it
    kept = t <= schedule.windows[1]
    with pytest.raises(lane.LaneError, match="compared window"):
        lane.measure_settings(t[kept], {name: wave[kept] for name, wave in waves.items()}, VDD, schedule, LAUNCH)
