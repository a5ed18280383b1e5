"""make lane with a stand-in for signoff sim"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "lane_stand_in.sh"
PROGRESS = ["model: block simulations took 199 CPU s", "model: the model took 12.5 CPU s",
            "lane: tt pre 1 main 22 post 9", "lane: ngspice took 935 CPU s for 3 settings"]


def make_lane(out, *arguments):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    simulation = " ".join(["bash", str(STAND_IN), str(out), *arguments])
    return subprocess.run(["make", "--no-print-directory", "-o", "all", "lane", f"LANE_OUT={out}",
                           f"LANE_SIM={simulation}"], cwd=ROOT, capture_output=True, text=True)


def test_the_target_runs_the_lane_at_tt_with_wires_at_1():
    print("make lane: the command that the target runs")
    done = subprocess.run(["make", "--no-print-directory", "-n", "-o", "all", "lane"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "signoff sim signoff/bastap.toml lane --corner tt --at wscale=1 --out build/lane_tt > build/lane_tt.txt" \
        in done.stdout


@pytest.mark.parametrize("status", [0, 2])
def test_progress_summary_eyes_and_cost_in_order(tmp_path, status):
    print(f"make lane: a stand-in run that exits {status}")
    out = tmp_path / "lane_tt"
    done = make_lane(out, str(status))
    assert (done.returncode == 0) == (status == 0), done.stdout + done.stderr
    if status:
        assert f"Error {status}" in done.stderr
    text = done.stdout

    # Progress first, then signoff's summary, the eyes and the cost lines again
    summary = text.index(f"make: signoff sim (exit {status})")
    places = [text.index(line) for line in PROGRESS]
    assert places == sorted(places) and places[-1] < summary
    assert text.index("row eye_height, met") > summary
    eyes = text.index("make: eye diagrams:")
    cost = text.index("make: CPU time of the model and the lane:")
    for setting in ("s1", "s2", "s3"):
        assert text.index(f"{out}/spec/lane/tt_wscale_1.0/{setting}/eye.png") > eyes
    for line in (PROGRESS[0], PROGRESS[1], PROGRESS[3]):
        assert text.index("  " + line, cost) > cost
    assert (tmp_path / "lane_tt.txt").read_text().startswith("lane tt wscale=1.0")


def test_a_run_without_a_run_folder_fails_and_says_so(tmp_path):
    print("make lane: a stand-in that stops before it writes a run folder")
    done = make_lane(tmp_path / "lane_tt", "1", "nolog")
    assert done.returncode != 0 and "Error 1" in done.stderr
    assert "stand-in refused the configuration" in done.stdout
    assert "make: eye diagrams:\n  none" in done.stdout
    assert "make: CPU time of the model and the lane:\n  not printed" in done.stdout


def test_a_previous_run_is_not_reported(tmp_path):
    print("make lane: eyes of an earlier run are removed before the run")
    out = tmp_path / "lane_tt"
    (out / "old" / "s9").mkdir(parents=True)
    (out / "old" / "s9" / "eye.png").write_text("")
    done = make_lane(out, "1", "nolog")
    assert "s9/eye.png" not in done.stdout and not (out / "old").exists()


def test_the_one_transient_cost_line_is_the_one_the_target_shows(tmp_path, monkeypatch, capsys):
    print("make lane: the lane's cost line against the target's pattern")
    import re
    import sys

    sys.path.insert(0, str(ROOT))
    from benches import lane

    # Take the pattern that the target greps from the Makefile itself
    makefile = (ROOT / "Makefile").read_text()
    pattern = re.search(r"grep -E '(\^\(model\|lane\)[^']*)'", makefile).group(1)
    monkeypatch.setattr(lane, "run_setting", lambda *args, **kwargs: None)
    monkeypatch.setattr(lane, "launch_ps", lambda process: 220)
    corner = {"corner": "tt", "process": "tt", "vdd": 0.7, "dir": tmp_path, "channel_length": 1.0}
    settings = [{"pre": 1, "main": 22, "post": 9}, lane.AWAY, lane.FIRST_CUT]
    lane.run_lane(corner, settings, 69, 143, measure_runs=False)
    lines = [line for line in capsys.readouterr().out.splitlines() if re.search(pattern, line)]
    assert len(lines) == 1 and "for 3 settings in one transient" in lines[0]
