"""Power budget script and the supply splits of its benches"""

import re
import shutil
from pathlib import Path

import pytest

from scripts import power_budget as pb

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH_LOGS = ["clkgen", "ffe_delay", "serializer", "driver", "detector"]


def make_inputs(folder, run_name="tt"):
    # Lay the case logs out as signoff sim leaves them
    runs = folder / "power"
    for bench in BENCH_LOGS:
        place = runs / bench / "spec" / bench / run_name
        place.mkdir(parents=True)
        shutil.copy(CASES / f"power_{bench}.log", place / "run.log")
    shutil.copy(CASES / "power_logic.txt", folder / "logic.txt")
    shutil.copy(CASES / "power_lane.log", folder / "command.log")
    shutil.copy(CASES / "power_datasheet.md", folder / "datasheet.md")
    return runs


def arguments(folder):
    return ["--runs", str(folder / "power"), "--lane-log", str(folder / "command.log"),
            "--logic-power", str(folder / "logic.txt"), "--datasheet", str(folder / "datasheet.md")]


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_figures_give_a_known_budget(tmp_path):
    print("power_budget: ten blocks and the logic with a known sum")
    make_inputs(tmp_path)
    assert pb.main(arguments(tmp_path) + ["--revision", "abc1234-dirty", "--logic-label", "flow run X"]) == 0

    # 7190 µW of blocks that the lane counts, 500 µW of logic, against 0.3 pJ/bit
    powers = pb.read_blocks(tmp_path / "power", tmp_path / "logic.txt")
    sums = pb.budget(powers, 0.3)
    assert sums["lane_counted_uw"] == pytest.approx(7190, abs=1e-9)
    assert sums["total_uw"] == pytest.approx(7690, abs=1e-9)
    assert sums["lane_counted_pj"] == pytest.approx(0.2876, abs=1e-12)
    assert sums["difference_pct"] == pytest.approx(-4.13333, abs=1e-4)
    assert sums["far_end_share_pct"] == pytest.approx(2800 / 7690 * 100, abs=1e-9)
    assert sums["far_end_lane_share_pct"] == pytest.approx(2800 / 7190 * 100, abs=1e-9)

    # The page keeps its own text and holds the new table alone between the markers
    text = (tmp_path / "datasheet.md").read_text()
    assert "an old table that must go" not in text
    assert text.startswith("# Test datasheet\n\nText before the budget.\n\n" + pb.START_MARKER + "\n| Block |")
    assert text.endswith(pb.END_MARKER + "\n\nText after the budget.\n")
    assert "| Divider (four div2_tspc) | clkgen | 100.0 | 4.00 | 1.3 % |" in text
    assert "| Tails, share through the far-end 50 Ω termination | driver | 2800.0 | 112.00 | 36.4 % |" in text
    assert "| Logic (bastap_logic) | OpenROAD power report | 500.0 | 20.00 | 6.5 % |" in text
    assert "| Total | | 7690.0 | 307.60 | 100 % |" in text
    assert "7190.0 µW, or 0.2876 pJ/bit, against the lane's energy_pj of 0.3000 pJ/bit" in text
    assert "a difference of -4.1 %" in text
    assert "They ran on revision abc1234 with uncommitted changes." in text
    assert f"read from {tmp_path / 'logic.txt'} (flow run X)." in text
    assert "carries 36.4 % of the total (38.9 % of what the lane counts)" in text


def test_a_second_run_replaces_the_first_table(tmp_path):
    print("power_budget: two runs leave one table")
    make_inputs(tmp_path)
    assert pb.main(arguments(tmp_path)) == 0
    first = (tmp_path / "datasheet.md").read_text()
    assert pb.main(arguments(tmp_path)) == 0
    assert (tmp_path / "datasheet.md").read_text() == first


def test_runs_with_normal_wires_named_by_signoff_are_read(tmp_path):
    print("power_budget: run folders named tt_wscale_1.0")
    make_inputs(tmp_path, "tt_wscale_1.0")
    assert pb.main(arguments(tmp_path)) == 0


def test_two_runs_of_one_bench_fail(tmp_path):
    print("power_budget: runs at tt and tt_wscale_1.0 side by side")
    runs = make_inputs(tmp_path)
    extra = runs / "driver" / "spec" / "driver" / "tt_wscale_1.0"
    extra.mkdir()
    shutil.copy(CASES / "power_driver.log", extra / "run.log")
    assert pb.main(arguments(tmp_path)) == 1


def test_missing_bench_log_fails(tmp_path):
    print("power_budget: the detector's log is missing")
    runs = make_inputs(tmp_path)
    (runs / "detector" / "spec" / "detector" / "tt" / "run.log").unlink()
    before = (tmp_path / "datasheet.md").read_text()
    assert pb.main(arguments(tmp_path)) == 1
    assert (tmp_path / "datasheet.md").read_text() == before


@pytest.mark.parametrize("garbled", ["divider_power_uw = 1.0e+0x2", "divider_power_uw = nan",
                                     "divider_power_uw = ", "divider_power_uw = 100 uW"])
def test_garbled_figure_fails(tmp_path, garbled):
    print(f"power_budget: a garbled line, '{garbled}'")
    runs = make_inputs(tmp_path)
    rewrite(runs / "clkgen" / "spec" / "clkgen" / "tt" / "run.log", "divider_power_uw = 100", garbled)
    assert pb.main(arguments(tmp_path)) == 1


def test_missing_figure_fails(tmp_path):
    print("power_budget: the driver's log lacks line_power_uw")
    runs = make_inputs(tmp_path)
    rewrite(runs / "driver" / "spec" / "driver" / "tt" / "run.log", "line_power_uw = 2800\n", "")
    assert pb.main(arguments(tmp_path)) == 1


def test_repeated_figure_fails(tmp_path):
    print("power_budget: serializer_uw printed twice")
    runs = make_inputs(tmp_path)
    rewrite(runs / "serializer" / "spec" / "serializer" / "tt" / "run.log",
            "serializer_uw = 1.500000e+02\n", "serializer_uw = 1.500000e+02\nserializer_uw = 1.500000e+02\n")
    assert pb.main(arguments(tmp_path)) == 1


def test_negative_power_fails(tmp_path):
    print("power_budget: a supply current with its sign swapped")
    runs = make_inputs(tmp_path)
    rewrite(runs / "driver" / "spec" / "driver" / "tt" / "run.log", "predriver_power_uw = 300",
            "predriver_power_uw = -300")
    assert pb.main(arguments(tmp_path)) == 1


@pytest.mark.parametrize("marker", [pb.START_MARKER, pb.END_MARKER])
def test_missing_marker_fails(tmp_path, marker):
    print(f"power_budget: the datasheet lacks '{marker}'")
    make_inputs(tmp_path)
    rewrite(tmp_path / "datasheet.md", marker + "\n", "")
    before = (tmp_path / "datasheet.md").read_text()
    assert pb.main(arguments(tmp_path)) == 1
    assert (tmp_path / "datasheet.md").read_text() == before


def test_markers_in_the_wrong_order_fail(tmp_path):
    print("power_budget: the end marker before the start marker")
    make_inputs(tmp_path)
    path = tmp_path / "datasheet.md"
    text = path.read_text().replace(pb.START_MARKER, "START").replace(pb.END_MARKER, pb.START_MARKER)
    path.write_text(text.replace("START", pb.END_MARKER))
    assert pb.main(arguments(tmp_path)) == 1


def test_missing_logic_report_fails(tmp_path):
    print("power_budget: no logic power report")
    make_inputs(tmp_path)
    (tmp_path / "logic.txt").unlink()
    assert pb.main(arguments(tmp_path)) == 1


def test_missing_lane_log_fails(tmp_path):
    print("power_budget: no lane log")
    make_inputs(tmp_path)
    (tmp_path / "command.log").unlink()
    assert pb.main(arguments(tmp_path)) == 1


def test_lane_log_without_energy_fails(tmp_path):
    print("power_budget: a lane log without energy_pj")
    make_inputs(tmp_path)
    rewrite(tmp_path / "command.log", "energy_pj = 0.3\n", "")
    assert pb.main(arguments(tmp_path)) == 1


# bench copies of the levels
def subckt_lines(path, name):
    # Return the port line and element lines of a subcircuit, with continuations joined
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name.lower()} "))
    stop = next(i for i, line in enumerate(lines) if i > start and line.lower().startswith(".ends"))
    return lines[start].split()[2:], lines[start + 1:stop]


@pytest.mark.parametrize("level, copy, supplies", [
    ("clkgen", "clkgen_supplies", {"VDDBUF": ["xbuffer", "xtrim"], "VDDDIV": ["xstage1", "xstage2", "xstage3",
                                                                              "xstage4"]}),
    ("ffe_delay", "ffe_delay_supplies", {"VDDCK": ["XCKD"]}),
])
def test_bench_copy_matches_its_level(level, copy, supplies):
    print(f"{level} bench: its copy of the level differs only in the supplies")
    ports, elements = subckt_lines(ROOT / "spice" / f"{level}.sp", level)
    copy_ports, copy_elements = subckt_lines(ROOT / "benches" / f"{level}.sp", copy)

    # Map every split supply back to VDD, and check that it feeds exactly the cells named
    for supply, cells in supplies.items():
        users = [line.split()[0] for line in copy_elements if supply in line.split()[1:]]
        assert users == cells
    restore = re.compile(r"\b(" + "|".join(supplies) + r")\b")
    merged_ports = []
    for port in (restore.sub("VDD", port) for port in copy_ports):
        if port != "VDD" or "VDD" not in merged_ports:
            merged_ports.append(port)
    assert merged_ports == ports
    assert [restore.sub("VDD", line) for line in copy_elements] == elements
