"""Logic flow bench: reports and launch delays"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"


def route_folder(tmp_path, drc="flow_route_drc.rpt", log="flow_route.log"):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    if log:
        shutil.copy(CASES / log, logs / "5_2_route.log")
    (reports / "drt_antennas.log").write_text("")
    return reports, logs


# Route violations

def test_route_counts_markers_and_last_antenna_check(tmp_path):
    print("flow: two DRC markers, one pin antenna in the last check")
    reports, logs = route_folder(tmp_path)
    assert flow.route_violations(reports, logs) == {"drc_markers": 2, "antenna_nets": 0, "antenna_pins": 1}


def test_route_clean_report(tmp_path):
    print("flow: an empty DRC report with a log of zero violations")
    reports, logs = route_folder(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    text = (logs / "5_2_route.log").read_text().replace("violations = 2.", "violations = 0.")
    (logs / "5_2_route.log").write_text(text)
    assert flow.route_violations(reports, logs)["drc_markers"] == 0


def test_route_report_and_log_must_agree(tmp_path):
    print("flow: a log that ends on 3 violations beside a report of 2")
    reports, logs = route_folder(tmp_path)
    text = (logs / "5_2_route.log").read_text().replace("violations = 2.", "violations = 3.")
    (logs / "5_2_route.log").write_text(text)
    with pytest.raises(flow.FlowError, match="ends with 3 violations"):
        flow.route_violations(reports, logs)


def test_route_missing_report_fails(tmp_path):
    print("flow: no DRC report")
    reports, logs = route_folder(tmp_path, drc=None)
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt"):
        flow.route_violations(reports, logs)


def test_route_log_without_counts_fails(tmp_path):
    print("flow: a route log cut before its counts")
    reports, logs = route_folder(tmp_path)
    (logs / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(flow.FlowError, match="no count of violations"):
        flow.route_violations(reports, logs)


def test_route_log_without_antenna_check_fails(tmp_path):
    print("flow: a route log with no antenna check")
    reports, logs = route_folder(tmp_path)
    text = "\n".join(line for line in (logs / "5_2_route.log").read_text().splitlines() if "ANT-" not in line)
    (logs / "5_2_route.log").write_text(text)
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(reports, logs)


# Timing reports

def word_times(order=1):
    """Known clock-to-output of each word bit in ns, over all paths and from the PRBS generators.

    The latest data bit of word[15:0] is word[9] at 0.5810 ns, a later data bit sits in the other half
    (word[25], 0.7000 ns), and the earliest data bit is word[20] at 0.1355 ns. With order -1 the
    values are mirrored within each half, so the same extremes land on word[6], word[22] and word[27].
    """
    data_max = {bit: 0.5000 + 0.0020 * (bit % 16) for bit in range(32)}
    data_min = {bit: 0.1500 + 0.0010 * (bit % 16) for bit in range(32)}
    data_max[9], data_max[25], data_min[20] = 0.5810, 0.7000, 0.1355
    if order == -1:
        mirror = {bit: 16 * (bit // 16) + 15 - bit % 16 for bit in range(32)}
        data_max = {mirror[bit]: value for bit, value in data_max.items()}
        data_min = {mirror[bit]: value for bit, value in data_min.items()}
    all_max = {bit: value + 0.0300 for bit, value in data_max.items()}
    all_min = {bit: value - 0.0100 for bit, value in data_min.items()}
    return all_max, all_min, data_max, data_min


def report(order=1, setup=0.0349, hold=-0.0021):
    all_max, all_min, data_max, data_min = word_times(order)
    lines = ["[WARNING STA-1212] some library line",
             f"setup_slack_ns = {setup:.4f}",
             "setup_startpoint = registers.pattern[1]$_SDFF_PP1_/CLK",
             "setup_endpoint = word[5]",
             f"hold_slack_ns = {hold:.4f}",
             "hold_startpoint = loop.sync[0]$_SDFF_PN0_/CLK",
             "hold_endpoint = loop.sync[1]$_SDFF_PN0_/D"]
    for bit in reversed(range(32)):
        lines += [f"clock_to_output max word[{bit}] = {all_max[bit]:.4f}",
                  f"clock_to_output min word[{bit}] = {all_min[bit]:.4f}"]
    for bit in reversed(range(32)):
        lines += [f"data_clock_to_output max word[{bit}] = {data_max[bit]:.4f}",
                  f"data_startpoint max word[{bit}] = prbs7_generator.word[{bit}]$_DFF_P_/CLK",
                  f"data_clock_to_output min word[{bit}] = {data_min[bit]:.4f}",
                  f"data_startpoint min word[{bit}] = prbs31_generator.word[{bit}]$_DFF_P_/CLK"]
    lines += ["[INFO] vectorless power", "power_uw = 736.312"]
    return "\n".join(lines) + "\n"


def test_sta_known_report():
    print("flow: slacks, worst paths, power and 32 clock-to-output pairs of each kind")
    timing = flow.parse_sta(report())
    assert timing["setup_slack_ns"] == pytest.approx(0.0349)
    assert timing["hold_slack_ns"] == pytest.approx(-0.0021)
    assert timing["power_uw"] == pytest.approx(736.312)
    assert timing["paths"]["setup_endpoint"] == "word[5]"
    assert timing["paths"]["setup_startpoint"].startswith("registers.pattern[1]")
    assert timing["paths"]["hold_startpoint"].startswith("loop.sync[0]")
    assert timing["outputs"]["max"][9] == pytest.approx(0.6110)
    assert timing["outputs"]["min"][0] == pytest.approx(0.1400)
    assert timing["data_outputs"]["max"][25] == pytest.approx(0.7000)
    assert timing["data_outputs"]["min"][20] == pytest.approx(0.1355)
    assert timing["data_starts"]["min"][20].startswith("prbs31_generator.word[20]")


def test_sta_repeated_figure_fails():
    print("flow: a report that gives setup_slack_ns twice, equal and unequal")
    for second in ("0.0349", "-0.5000"):
        text = report().replace("setup_slack_ns = 0.0349\n", f"setup_slack_ns = 0.0349\nsetup_slack_ns = {second}\n")
        with pytest.raises(flow.FlowError, match="repeats 'setup_slack_ns'"):
            flow.parse_sta(text)


@pytest.mark.parametrize("line", ["data_clock_to_output max word[7]", "clock_to_output min word[30]",
                                  "hold_endpoint", "data_startpoint max word[2]"])
def test_sta_repeated_bit_line_fails(line):
    print(f"flow: a report that repeats '{line}'")
    kept = [row for row in report().splitlines() if row.startswith(line + " = ")]
    assert len(kept) == 1
    with pytest.raises(flow.FlowError, match="repeats"):
        flow.parse_sta(report() + kept[0] + "\n")


@pytest.mark.parametrize("drop", ["setup_slack_ns", "hold_slack_ns", "power_uw", "setup_startpoint", "hold_endpoint",
                                  "clock_to_output max word[17]", "data_clock_to_output min word[3]",
                                  "data_startpoint max word[31]"])
def test_sta_missing_line_fails(drop):
    print(f"flow: a timing report without {drop}")
    text = "\n".join(line for line in report().splitlines() if not line.startswith(drop + " = "))
    assert text != report().rstrip("\n")
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


@pytest.mark.parametrize("line", ["setup_slack_ns = nan", "setup_slack_ns = 0.03x", "setup_slack_ns = inf",
                                  "setup_slack_ns 0.0349", "setup_slack_ns = 0.0349 ns",
                                  "data_clock_to_output max word[x] = 0.5",
                                  "data_clock_to_output max word[4] = ", "hold_endpoint ="])
def test_sta_garbled_line_fails(line):
    print(f"flow: a timing report with '{line}'")
    key = line.split(" ")[0]
    text = report() + line + "\n"
    if key == "setup_slack_ns":
        text = report().replace("setup_slack_ns = 0.0349", line)
    with pytest.raises(flow.FlowError, match="garbled|number"):
        flow.parse_sta(text)


def test_sta_min_above_max_fails():
    print("flow: word[3] earliest later than its latest")
    text = report().replace("clock_to_output min word[3] = 0.1430", "clock_to_output min word[3] = 0.9000")
    assert text != report()
    with pytest.raises(flow.FlowError, match="word\\[3\\]"):
        flow.parse_sta(text)


def test_sta_data_path_later_than_every_path_fails():
    print("flow: word[12] with a data path later than its latest path")
    text = report().replace("data_clock_to_output max word[12] = 0.5240", "data_clock_to_output max word[12] = 0.6000")
    assert text != report()
    with pytest.raises(flow.FlowError, match="word\\[12\\]"):
        flow.parse_sta(text)


@pytest.mark.parametrize("order", [1, -1])
def test_slack_figures_take_each_library(order):
    print(f"flow: the four slacks, libraries in {'one' if order == 1 else 'the other'} order")
    corners = list(flow.LIBRARIES)[::order]
    timing = {corner: {"setup_slack_ns": 0.010 * (index + 1), "hold_slack_ns": -0.001 * (index + 1)}
              for index, corner in enumerate(corners)}
    figures = flow.slack_figures(timing)
    assert figures["setup_slack_ns"] == timing["slow"]["setup_slack_ns"]
    assert figures["hold_slack_ns"] == timing["fast"]["hold_slack_ns"]
    assert figures["fast_setup_slack_ns"] == timing["fast"]["setup_slack_ns"]
    assert figures["slow_hold_slack_ns"] == timing["slow"]["hold_slack_ns"]
    assert figures["typical_setup_slack_ns"] == timing["typical"]["setup_slack_ns"]
    assert len(set(figures.values())) == 6


# Word budgets of the constraints

PORTS_ONLY = """module bastap_logic(clk, rst_n, reg_write, reg_addr, reg_wdata, reg_rdata, dcc_up, word, trim, swap,
                   precode, maincode, postcode);
  input clk, rst_n, reg_write, dcc_up;
  input [2:0] reg_addr;
  input [31:0] reg_wdata;
  output [31:0] reg_rdata, word;
  output [6:0] trim;
  output swap;
  output [2:0] precode;
  output [4:0] maincode;
  output [3:0] postcode;
endmodule
"""


def test_constraints_give_each_half_of_the_word_its_budget(tmp_path):
    if not os.environ.get("FLOW_HOME") or shutil.which("openroad") is None:
        pytest.fail("openroad and $FLOW_HOME are needed to read the constraints")
    print("flow: reading flow/constraint.sdc onto the logic's ports in OpenSTA")
    listed = subprocess.run(flow.flow_command(tmp_path, "-s", "print-TECH_LEF"), capture_output=True, text=True,
                            check=True).stdout
    tech = re.search(r"^TECH_LEF: (\S+)$", listed, re.M).group(1)
    (tmp_path / "ports.v").write_text(PORTS_ONLY)
    script = [f"read_lef {tech}"] + [f"read_liberty {path}" for path in flow.library_files(tmp_path)["slow"]]
    script += ["read_verilog ports.v", "link_design bastap_logic", f"read_sdc {flow.CONSTRAINTS}",
               "write_sdc -no_timestamp written.sdc"]
    (tmp_path / "read.tcl").write_text("\n".join(script) + "\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path, capture_output=True,
                   check=True)

    budgets = {}
    for value, delay, bit in re.findall(r"^set_output_delay (\S+) .*-(max|min) .*\{word\[(\d+)\]\}",
                                        (tmp_path / "written.sdc").read_text(), re.M):
        budgets[(int(bit), delay)] = float(value)
    print("flow: word[0] max", budgets.get((0, "max")), "word[31] max", budgets.get((31, "max")))
    assert len(budgets) == 64
    for bit in range(32):
        assert budgets[(bit, "max")] == (655.0 if bit < 16 else 15.0), f"word[{bit}]"
        assert budgets[(bit, "min")] == -15.0, f"word[{bit}]"


# Launch delays

def timing_with(order=1, scale=None):
    """Parsed reports at the three libraries, the fast one 0.5 and the typical one 0.7 of the slow one."""
    scale = scale or {"slow": 1.0, "fast": 0.5, "typical": 0.7}
    timing = {}
    for library, factor in scale.items():
        parsed = flow.parse_sta(report(order))
        for kind in ("outputs", "data_outputs"):
            for delay in ("max", "min"):
                parsed[kind][delay] = {bit: value * factor for bit, value in parsed[kind][delay].items()}
        timing[library] = parsed
    return timing


@pytest.mark.parametrize("order", [1, -1])
def test_launch_takes_data_bits(order):
    print(f"flow: launch delays from the data bits, bits in {'rising' if order == 1 else 'mirrored'} order")
    delays = flow.launch_delays(timing_with(order))
    assert delays["ss"] == round(581.0) - flow.WORD_SOURCE_DELAY_PS
    assert delays["ff"] == round(0.5 * 135.5) - flow.WORD_SOURCE_DELAY_PS
    assert delays["tt"] == round(0.7 * (581.0 + 135.5) / 2) - flow.WORD_SOURCE_DELAY_PS


@pytest.mark.parametrize("order", [1, -1])
def test_launch_latest_bit_is_from_the_low_half(order):
    print("flow: the latest data bit is taken over word[15:0] and the earliest over the whole word")
    data = timing_with(order)["slow"]["data_outputs"]
    (late_bit, latest), (early_bit, earliest) = flow.data_extremes(data)
    assert (late_bit, early_bit) == ((9, 20) if order == 1 else (6, 27))
    assert latest == pytest.approx(0.5810)
    assert earliest == pytest.approx(0.1355)
    assert max(data["max"].values()) == pytest.approx(0.7000)


def test_launch_below_word_source_delay_fails():
    print("flow: a clock-to-output shorter than the word source's own delay")
    with pytest.raises(flow.FlowError, match="ff launch delay"):
        flow.launch_delays(timing_with(scale={"slow": 1.0, "fast": 0.05, "typical": 0.7}))


def test_launch_text_names_bits_and_paths():
    print("flow: the launch file's header names the bits and their startpoints")
    timing = timing_with()
    text = flow.launch_text(flow.launch_delays(timing), timing, "a test")
    assert "PRBS7 and PRBS31 generators" in text
    assert "word[15:0]" in text
    assert "latest 581.0 ps (word[9] from prbs7_generator.word[9]" in text
    assert "earliest 67.8 ps (word[20] from prbs31_generator.word[20]" in text
    assert "word[31:16] latest 700.0 ps" in text


def test_launch_file_round_trip(tmp_path):
    print("flow: launch delays written and read back")
    timing = timing_with()
    delays = flow.launch_delays(timing)
    path = tmp_path / "launch_delay.txt"
    path.write_text(flow.launch_text(delays, timing, "a test"))
    assert flow.read_launch(path) == delays


@pytest.mark.parametrize("text, message", [
    ("ss 564\ntt 274\n", "no launch delay for ff"),
    ("ss 564\ntt 274\nff 121\nss 500\n", "repeats corner ss"),
    ("ss 564\ntt 27.4\nff 121\n", "line 2"),
    ("ss 564 ps\ntt 274\nff 121\n", "line 1"),
])
def test_launch_file_garbled_fails(tmp_path, text, message):
    print(f"flow: launch file fails with '{message}'")
    path = tmp_path / "launch_delay.txt"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match=message):
        flow.read_launch(path)


def test_launch_file_missing_fails(tmp_path):
    print("flow: no launch file")
    with pytest.raises(flow.FlowError, match="make launch"):
        flow.read_launch(tmp_path / "none.txt")


def test_serializer_deck_launches_at_the_flow_delays():
    print("flow: the serializer deck's launch delays against flow/launch_delay.txt")
    text = (Path(__file__).resolve().parents[1] / "benches" / "serializer.sp").read_text()
    match = flow.re.search(r"^\.param launch = \{vdd < 0\.69 \? (\d+)p : \(vdd > 0\.71 \? (\d+)p : (\d+)p\)\}$",
                           text, flow.re.M)
    assert match, "benches/serializer.sp has no launch parameter keyed on the supply"
    ss, ff, tt = (int(value) - flow.WORD_SOURCE_DELAY_PS for value in match.groups())
    assert flow.read_launch() == {"ss": ss, "tt": tt, "ff": ff}


def test_launch_delay_of_one_process(tmp_path):
    print("flow: one process's launch delay, and a process the file lacks")
    path = tmp_path / "launch_delay.txt"
    path.write_text("ss 552\ntt 268\nff 119\n")
    assert flow.launch_delay("ff", path) == 119
    assert flow.launch_delay("ss", path) == 552
    with pytest.raises(flow.FlowError, match="process 'sf'"):
        flow.launch_delay("sf", path)
