"""Crossed-corner and doubled-wire tables"""

import json

import pytest

from scripts import corner_table as ct

SS_COLD = ct.CROSSINGS[0]
FF_HOT = ct.CROSSINGS[1]
SS_PASSIVES = ct.CROSSINGS[2]


def write_run(folder, bench, case, text, exit_code=0, cpu=12.5):
    place = folder / bench
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{case.key}.log").write_text(text)
    (place / f"{case.key}.json").write_text(json.dumps({"cpu_s": cpu, "exit": exit_code, "command": "x"}))


def summary(bench, label, items):
    return f"some log line\n{bench} {label}: " + ", ".join(f"{k}={v}" for k, v in items.items()) + "\nNot a sign-off.\n"


def test_known_runs_give_a_known_table(tmp_path):
    print("corner_table: detector runs with a known table")
    write_run(tmp_path, "detector", SS_COLD, summary("detector", "ss temp=-40.0",
                                                     {"up": "0.1..0.6", "detector_cases": 4, "sign_errors": 0}))
    write_run(tmp_path, "detector", FF_HOT, summary("detector", "ff temp=125.0 vdd=0.665",
                                                    {"detector_cases": 4, "sign_errors": 2}), cpu=20)
    for case in ct.CROSSINGS[2:]:
        write_run(tmp_path, "detector", case, "SIGNOFF ERROR: the deck of bench detector never uses {cscale}, "
                  "which this row or its corners set\n", exit_code=2, cpu=1)
    runs = [ct.read_run(tmp_path, "detector", case) for case in ct.corner_cases("detector")]
    lines, failures, misses = ct.corner_section("detector", runs)
    assert lines[4] == "| sign_errors | decisions | at most 0 | 0 | **2 (misses by 2)** | refused | refused |"
    assert lines[5] == "| detector_cases | decisions | at least 4 | 4 | 4 | refused | refused |"
    assert lines[6] == "| CPU s of the run | s | | 12 | 20 | 1 | 1 |"
    assert failures == []
    assert len(misses) == 1 and misses[0].startswith("detector at ff, 125 °C, 0.665 V: sign_errors = 2 decisions")
    assert "--at vdd=0.665 --at temp=125" in misses[0]


def test_doubled_wire_line_is_kept_apart(tmp_path):
    print("corner_table: the wscale 2 line of the same crossing is not read")
    text = (summary("driver", "ss temp=-40.0 wscale=2", {"return_loss_db": 9.0})
            + summary("driver", "ss temp=-40.0", {"return_loss_db": 13.0}))
    write_run(tmp_path, "driver", SS_COLD, text)
    run = ct.read_run(tmp_path, "driver", SS_COLD)
    assert run.figures["return_loss_db"] == (13.0, 13.0)
    doubled = ct.wire_cases("driver")[3]
    assert doubled.key == "ss_w2"
    write_run(tmp_path, "driver", doubled, summary("driver", "ss wscale=2", {"return_loss_db": 12.5})
              + summary("driver", "ss", {"return_loss_db": 12.9}))
    assert ct.read_run(tmp_path, "driver", doubled).figures["return_loss_db"] == (12.5, 12.5)


@pytest.mark.parametrize("low, high, limits, expected", [
    (10.0, 30.0, (15, None), 10.0),
    (30.0, 40.0, (15, None), 30.0),
    (1.0, 3.5, (None, 3), 3.5),
    (0.5, 2.0, (None, 3), 2.0),
    (13.55, 14.2, (13.5, 14.5), 13.55),
    (13.7, 14.45, (13.5, 14.5), 14.45),
])
def test_worst_end_of_a_range(low, high, limits, expected):
    print(f"corner_table: worst of {low}..{high} against {limits}")
    figure = ct.Figure("x", "ps", *limits)
    assert ct.worst(figure, (low, high)) == expected
    assert ct.worst(figure, ct.parse_value(f"{low}..{high}")) == expected


def test_margin_sign_and_change():
    print("corner_table: margins and their change with doubled wires")
    setup = ct.Figure("setup", "ps", 15, None)
    errors = ct.Figure("errors", "bits", None, 0)
    assert ct.margin(setup, 20.0) == 5.0 and ct.margin(setup, 9.0) == -6.0
    assert ct.margin(errors, 2.0) == -2.0
    assert ct.change_text(setup, 30.0, 20.0) == "-10"
    assert ct.change_text(setup, 20.0, 30.0) == "+10"
    assert ct.change_text(errors, 0.0, 2.0) == "-2"
    assert ct.change_text(ct.Figure("power", "uW"), 80.0, 90.0) == "+10 (value)"


def test_missing_run_fails(tmp_path):
    print("corner_table: a run with no output is a failure")
    run = ct.read_run(tmp_path, "clkgen", SS_COLD)
    assert run.status == "failed" and "no output" in run.message
    lines, failures, _ = ct.corner_section("clkgen", [run])
    assert "**FAILED**" in lines[4]
    assert any("no output" in failure for failure in failures)


def test_garbled_and_absent_figures_fail(tmp_path):
    print("corner_table: an unreadable or absent figure is a failure, never a zero")
    write_run(tmp_path, "channel", SS_COLD, summary("channel", "ss temp=-40.0", {"loss_db": "1.4e1.2"}))
    write_run(tmp_path, "channel", FF_HOT, summary("channel", "ff temp=125.0 vdd=0.665", {"delay_ns": 1.2}))
    runs = [ct.read_run(tmp_path, "channel", case) for case in (SS_COLD, FF_HOT)]
    lines, failures, misses = ct.corner_section("channel", runs)
    assert lines[4] == "| loss_db | dB | 13.5 to 14.5 | **FAILED: unreadable** | **FAILED: not printed** |"
    assert len(failures) == 2 and misses == []
    write_run(tmp_path, "channel", SS_PASSIVES, "channel ss cscale=0.9 rscale=0.9: loss_db\n")
    run = ct.read_run(tmp_path, "channel", SS_PASSIVES)
    assert run.status == "failed" and "unparsed" in run.message


def test_failed_run_fails(tmp_path):
    print("corner_table: a run that exits non-zero is a failure even with figures")
    write_run(tmp_path, "serializer", SS_COLD, summary("serializer", "ss temp=-40.0", {"order_errors": 0})
              + "Error: ngspice aborted\n", exit_code=1)
    run = ct.read_run(tmp_path, "serializer", SS_COLD)
    assert run.status == "failed" and "exited with 1" in run.message
    write_run(tmp_path, "driver", ct.IREF_CASES[0], "SIGNOFF ERROR: the deck of bench driver never uses "
              "{irefscale}, which this row or its corners set\n", exit_code=2)
    assert ct.read_run(tmp_path, "driver", ct.IREF_CASES[0]).status == "failed"


def test_page_is_written_and_exit_is_nonzero(tmp_path):
    print("corner_table: the page is written before a failing exit")
    output = tmp_path / "corners.md"
    assert ct.main(["corners", "--runs", str(tmp_path / "none"), "--output", str(output)]) == 1
    text = output.read_text()
    assert "**FAILED**" in text and "- Failure: clkgen at ss, -40 °C: no output" in text


def test_lane_rows_are_paired(tmp_path):
    print("corner_table: lane rows at ss beside ss wscale=2")
    spec = tmp_path / "spec"
    (spec / "lane" / "ss").mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "eye_height,ss,87.5,mV,schematic\n"
        "wires_doubled_eye_height,ss wscale=2,-23.0,mV,schematic\n"
        "prbs7_errors,ss,0.0,bits,schematic\n"
        "wires_doubled_errors,ss wscale=2,2.0,bits,schematic\n"
        "return_loss,ss,12.9,dB,schematic\n")
    (spec / "lane" / "ss" / "command.log").write_text("rank0_setup_ps = 306.8\nrank0_hold_ps = 317.1\n")
    lines, failures, misses = ct.lane_section(tmp_path, "run X")
    assert failures == []
    assert "| eye_height_mv | mV | at least 35 | 87.5 | **-23 (misses by 58)** | -110.5 |" in lines
    assert "| errors | bits | at most 0 | 0 | **2 (misses by 2)** | -2 |" in lines
    assert "| rank0_hold_ps | ps | at least 15 | 317.1 | not in the run | none |" in lines
    assert len(misses) == 2
    (spec / "values.csv").write_text("row,where,value,unit,netlist\neye_height,ss,eighty,mV,schematic\n")
    _, failures, _ = ct.lane_section(tmp_path, "run X")
    assert failures and "unreadable" in failures[0]
    _, failures, _ = ct.lane_section(tmp_path / "none", "run X")
    assert failures and "no values.csv" in failures[0]
