"""Logic flow bench: reports and launch delays"""

import shutil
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

def test_sta_known_report():
    print("flow: slacks, power and 32 clock-to-output pairs")
    timing = flow.parse_sta((CASES / "flow_sta.log").read_text())
    assert timing["setup_slack_ns"] == pytest.approx(0.0349)
    assert timing["hold_slack_ns"] == pytest.approx(-0.0021)
    assert timing["power_uw"] == pytest.approx(736.312)
    assert timing["endpoints"]["setup"] == "word[5]"
    assert timing["outputs"]["max"][31] == pytest.approx(0.562)
    assert timing["outputs"]["min"][0] == pytest.approx(0.300)


@pytest.mark.parametrize("drop", ["setup_slack_ns", "hold_slack_ns", "power_uw", "word[17]"])
def test_sta_missing_line_fails(drop):
    print(f"flow: a timing report without {drop}")
    text = "\n".join(line for line in (CASES / "flow_sta.log").read_text().splitlines()
                     if not (drop in line and (drop.startswith("word") or line.startswith(drop))))
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text)


@pytest.mark.parametrize("value", ["nan", "0.03x", "inf"])
def test_sta_garbled_number_fails(value):
    print(f"flow: a slack of {value}")
    text = (CASES / "flow_sta.log").read_text().replace("setup_slack_ns = 0.0349", f"setup_slack_ns = {value}")
    with pytest.raises(flow.FlowError, match="number"):
        flow.parse_sta(text)


def test_sta_min_above_max_fails():
    print("flow: word[3] earliest later than its latest")
    text = (CASES / "flow_sta.log").read_text().replace("min word[3] = 0.2970", "min word[3] = 0.9000")
    with pytest.raises(flow.FlowError, match="word\\[3\\]"):
        flow.parse_sta(text)


# Launch delays

def timing_with(slow_max, fast_min, typical):
    def outputs(maximum, minimum):
        return {"max": dict(enumerate(maximum)), "min": dict(enumerate(minimum))}
    return {"slow": {"outputs": outputs(slow_max, [0.27] * len(slow_max))},
            "fast": {"outputs": outputs([0.29] * len(fast_min), fast_min)},
            "typical": {"outputs": outputs(*typical)}}


@pytest.mark.parametrize("order", [1, -1])
def test_launch_takes_latest_at_slow_and_earliest_at_fast(order):
    print(f"flow: launch delays, bits in {'rising' if order == 1 else 'falling'} order")
    slow_max = [0.500, 0.580, 0.543][::order]
    fast_min = [0.150, 0.137, 0.140][::order]
    typical = ([0.372, 0.395][::order], [0.185, 0.204][::order])
    delays = flow.launch_delays(timing_with(slow_max, fast_min, typical))
    assert delays["ss"] == 580 - flow.WORD_SOURCE_DELAY_PS
    assert delays["ff"] == 137 - flow.WORD_SOURCE_DELAY_PS
    assert delays["tt"] == round((395 + 185) / 2) - flow.WORD_SOURCE_DELAY_PS


def test_launch_below_word_source_delay_fails():
    print("flow: a clock-to-output shorter than the word source's own delay")
    with pytest.raises(flow.FlowError, match="ff launch delay"):
        flow.launch_delays(timing_with([0.5], [0.010], ([0.4], [0.2])))


def test_launch_file_round_trip(tmp_path):
    print("flow: launch delays written and read back")
    timing = timing_with([0.580], [0.137], ([0.395], [0.185]))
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
