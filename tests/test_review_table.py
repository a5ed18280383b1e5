"""Design-review table from run outputs"""

import subprocess
from pathlib import Path

import pytest

from scripts import review_table


def write_runs(folder, bench, values):
    for corner, doubled in review_table.RUNS:
        name = f"{bench}.{corner}{'_wscale_2' if doubled else ''}.txt"
        tag = f"{bench} {corner}" + (" wscale=2" if doubled else "")
        (folder / name).write_text(f"some log line\n{tag}: " + ", ".join(f"{k}={v}" for k, v in values.items()) + "\n")


def test_margin_under_limit_is_listed(tmp_path):
    print("review: a 9 ps margin is a listed miss")
    write_runs(tmp_path, "mux_settle", {"a_settle_ps": 20, "b_settle_ps": 25, "a_margin_ps": 40, "b_margin_ps": 9})
    _, misses = review_table.study_table(tmp_path, "mux_settle", "t", ["a_settle_ps", "b_settle_ps", "a_margin_ps", "b_margin_ps"])
    assert len(misses) == len(review_table.RUNS)
    assert all("b_margin_ps = 9 ps" in miss for miss in misses)


def test_margins_over_limit_pass(tmp_path):
    print("review: margins of 15 ps and more pass")
    write_runs(tmp_path, "mux_settle", {"a_settle_ps": 20, "b_settle_ps": 25, "a_margin_ps": 15, "b_margin_ps": 30})
    table, misses = review_table.study_table(tmp_path, "mux_settle", "t", ["a_margin_ps", "b_margin_ps"])
    assert misses == []
    assert "Every margin is at least 15 ps." in table


def test_doubled_wires_line_is_kept_apart(tmp_path):
    print("review: the doubled-wire run is read from its own line")
    path = tmp_path / "crossing.ss.txt"
    path.write_text("crossing ss: entry_setup_ps=20, edge=1e-10..2e-10\ncrossing ss wscale=2.0: entry_setup_ps=5\n")
    assert review_table.read_figures(path, "crossing", "ss", False) == {"entry_setup_ps": 20.0, "edge": "unreadable"}
    assert review_table.read_figures(path, "crossing", "ss", True) == {"entry_setup_ps": 5.0}


def test_command_log_figures_are_read(tmp_path):
    print("review: name = value lines of a command log")
    path = tmp_path / "lane.tt.txt"
    path.write_text("lane: tt taps\nerrors = 0\nrank0_hold_ps = 177.5\n")
    assert review_table.read_figures(path, "lane", "tt", False) == {"errors": 0.0, "rank0_hold_ps": 177.5}


def test_missing_and_garbled_runs_fail(tmp_path):
    print("review: missing and garbled outputs")
    with pytest.raises(ValueError):
        review_table.read_figures(tmp_path / "none.txt", "lane", "tt", False)
    (tmp_path / "empty.txt").write_text("ngspice aborted\n")
    with pytest.raises(ValueError):
        review_table.read_figures(tmp_path / "empty.txt", "lane", "tt", False)
    (tmp_path / "bad.txt").write_text("crossing tt: entry_setup_ps\n")
    with pytest.raises(ValueError):
        review_table.read_figures(tmp_path / "bad.txt", "crossing", "tt", False)
    _, misses = review_table.study_table(tmp_path, "crossing", "t", ["entry_setup_ps"])
    assert len(misses) == len(review_table.RUNS)


def test_range_in_a_wanted_figure_is_a_miss(tmp_path):
    print("review: a figure printed as a range is not read as a value")
    write_runs(tmp_path, "mux_settle", {"a_margin_ps": "1e-11..2e-11"})
    table, misses = review_table.study_table(tmp_path, "mux_settle", "t", ["a_margin_ps"])
    assert len(misses) == len(review_table.RUNS)
    assert "     - unreadable" in table


@pytest.mark.parametrize("target, script", [("review_table", "scripts/review_table.py"),
                                            ("wires_table", "scripts/corner_table.py wires")])
def test_table_targets_write_from_existing_runs(target, script):
    print(f"make {target} writes its table and starts no simulation")
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run(["make", "-n", "-C", str(root), target, "LANE_RUN=build/other"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert script in done.stdout
    assert "build/other" in done.stdout
    assert "signoff sim" not in done.stdout and "corner_runs.py" not in done.stdout
