"""CPU limits of the benches' simulator runs"""

import importlib.util
import os
import stat
from pathlib import Path

import pytest

from benches import duty, model_bench, sel2_path_study, word_source_check

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("channel_check", ROOT / "benches" / "channel_check.py")
channel_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel_check)

STOPPED = "was stopped by SIGXCPU at its CPU limit of 1 s"
SPINNING = "#!/bin/sh\n[ \"$(ulimit -t)\" = unlimited ] && ulimit -t 20\nwhile :; do :; done\n"


@pytest.fixture
def spinning(tmp_path, monkeypatch):
    # Put a CPU-bound stand-in for ngspice and for the model first on PATH
    # A stand-in that runs with no CPU limit sets 20 s itself, so that a bench that passes it
    # none fails the test instead of hanging it.
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in ("ngspice", "bastap_model"):
        script = folder / name
        script.write_text(SPINNING)
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_model_bench_stops_a_runaway_deck(tmp_path, spinning, monkeypatch):
    print("model bench: a block deck that spins past 1 CPU s")
    monkeypatch.setattr(model_bench, "NGSPICE_CPU_S", 1)
    (tmp_path / "pulse.sp").write_text("* pulse\n.end\n")
    with pytest.raises(model_bench.ModelError, match=f"ngspice -b pulse.sp {STOPPED}"):
        model_bench.run_ngspice(tmp_path, "pulse.sp")


def test_model_bench_stops_a_runaway_model(tmp_path, spinning, monkeypatch):
    print("model bench: a model binary that spins past 1 CPU s")
    monkeypatch.setattr(model_bench, "MODEL_CPU_S", 1)
    monkeypatch.setattr(model_bench, "MODEL_BINARY", spinning / "bastap_model")
    with pytest.raises(model_bench.ModelError, match=STOPPED):
        model_bench.run_binary(tmp_path)


def test_duty_bench_stops_a_runaway_deck(tmp_path, spinning, monkeypatch):
    print("duty bench: a decision deck that spins past 1 CPU s")
    monkeypatch.setattr(duty, "NGSPICE_CPU_S", 1)
    with pytest.raises(duty.BenchError, match=f"ngspice -b decide.sp {STOPPED}"):
        duty.run_ngspice(tmp_path, "decide.sp", "* decide\n.end\n")


def test_channel_check_stops_a_runaway_deck(tmp_path, spinning, monkeypatch):
    print("channel check: a deck that spins past 1 CPU s")
    monkeypatch.setattr(channel_check, "NGSPICE_CPU_S", 1)
    with pytest.raises(channel_check.CheckError, match=STOPPED):
        channel_check.run_ngspice(str(spinning / "ngspice"), tmp_path, "ac", "* ac\n.end\n")


def test_sel2_study_stops_a_runaway_deck(tmp_path, spinning, monkeypatch):
    print("sel2 study: a deck that spins past 1 CPU s")
    monkeypatch.setattr(sel2_path_study, "NGSPICE_CPU_S", 1)
    with pytest.raises(sel2_path_study.StudyError, match=STOPPED):
        sel2_path_study.delays(tmp_path, "* study\n.end\n")


def test_word_source_check_stops_a_runaway_deck(tmp_path, spinning, monkeypatch, capsys):
    print("word source check: a deck that spins past 1 CPU s")
    if not word_source_check.VVP.exists():
        pytest.fail(f"{word_source_check.VVP} is missing: run make all")
    monkeypatch.setattr(word_source_check, "NGSPICE_CPU_S", 1)
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as stop:
        word_source_check.main()
    assert stop.value.code == 1
    assert STOPPED in capsys.readouterr().out
