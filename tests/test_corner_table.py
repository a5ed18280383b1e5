"""Crossed-corner and doubled-wire tables"""

import json

import pytest

from scripts import corner_table as ct

SS_COLD = ct.CROSSINGS[0]
FF_HOT = ct.CROSSINGS[1]
SS_PASSIVES = ct.CROSSINGS[2]
FF_PASSIVES = ct.CROSSINGS[3]


def write_run(folder, bench, case, figures, exit_code=0, cpu=12.5, label=None, log_name="run.log", extra=""):
    # Leave what signoff sim leaves: its printed summary and the run folder's log
    place = folder / bench
    place.mkdir(parents=True, exist_ok=True)
    name = "_".join([case.corner] + [f"{key}_{float(value)}" for key, value in sorted(case.settings)])
    if label is None:
        label = " ".join([case.corner] + [f"{key}={float(value)}" for key, value in sorted(case.settings)])
    run = place / case.key / "spec" / bench / name
    run.mkdir(parents=True, exist_ok=True)
    (run / log_name).write_text("Circuit: bench\nmeas_time           =  1.2e-09 from=  0 to=  1e-09\n"
                                + "".join(f"{key} = {value}\n" for key, value in figures) + extra)
    summary = ", ".join(f"{key}={value}" for key, value in figures)
    (place / f"{case.key}.log").write_text(f"{bench} {label}: {summary}\nNot a sign-off.\n")
    (place / f"{case.key}.json").write_text(json.dumps({"cpu_s": cpu, "exit": exit_code, "command": "x"}))


def write_refusal(folder, bench, case, name):
    place = folder / bench
    place.mkdir(parents=True, exist_ok=True)
    (place / f"{case.key}.log").write_text(f"SIGNOFF ERROR: the deck of bench {bench} never uses {{{name}}}, "
                                           "which this row or its corners set\n")
    (place / f"{case.key}.json").write_text(json.dumps({"cpu_s": 1, "exit": 2, "command": "x"}))


def test_known_runs_give_a_known_table(tmp_path):
    print("corner_table: detector runs with a known table, a refusal failing")
    write_run(tmp_path, "detector", SS_COLD, [("detector_cases", 4), ("sign_errors", 0)])
    write_run(tmp_path, "detector", FF_HOT, [("detector_cases", 4), ("sign_errors", 2)], cpu=20)
    write_run(tmp_path, "detector", SS_PASSIVES, [("detector_cases", 3), ("sign_errors", 0)], cpu=9)
    write_refusal(tmp_path, "detector", FF_PASSIVES, "cscale")
    runs = [ct.read_run(tmp_path, "detector", case) for case in ct.corner_cases("detector")]
    lines, failures, misses = ct.corner_section("detector", runs)
    assert lines[6] == "| sign_errors | decisions | at most 0 | 0 | **2 (misses by 2)** | 0 | **FAILED** |"
    assert lines[7] == "| detector_cases | decisions | at least 4 | 4 | 4 | **3 (misses by 1)** | **FAILED** |"
    assert lines[8] == "| CPU s of the run | s | | 12 | 20 | 9 | 1 |"
    assert len(failures) == 1 and "exited with 2" in failures[0] and "never uses {cscale}" in failures[0]
    assert len(misses) == 2 and misses[0].startswith("detector at ff, 125 °C, 0.665 V: sign_errors = 2 decisions")
    assert "`signoff sim corners/bastap_crossed.toml detector --corner ff_hot_low`" in misses[0]
    assert "2 decisions over" in misses[0] and "1 decisions short" in misses[1]


def test_crossed_corners_come_from_their_configuration():
    print("corner_table: the four crossed corners, their settings and the locked parameter keys")
    corners = ct.crossed_corners()
    assert corners == {
        "ss_cold": ("ss", 0.665, -40, 1.1, 1.1),
        "ff_hot_low": ("ff", 0.665, 125, 0.9, 0.9),
        "ss_rc_low": ("ss", 0.665, 125, 0.9, 0.9),
        "ff_rc_high": ("ff", 0.735, -40, 1.1, 1.1),
    }
    assert [case.corner for case in ct.CROSSINGS] == list(corners)
    assert all(case.config == ct.CROSSED_CONFIG and case.settings == () for case in ct.CROSSINGS)
    config = ct.tomllib.loads((ct.ROOT / ct.CROSSED_CONFIG).read_text())
    locked = ct.tomllib.loads(ct.LIMITS.read_text())["corner"][0]["params"]
    assert config["include"] == ct.CONFIG
    for entry in config["corner"]:
        assert entry["params"].keys() == locked.keys()
        assert {key: entry["params"][key] for key in ("cwire", "wscale", "vt_sigma_fin")} == \
            {key: locked[key] for key in ("cwire", "wscale", "vt_sigma_fin")}
    assert all(case.config == ct.CONFIG for case in ct.IREF_CASES)


def test_corner_with_underscores_finds_its_folder(tmp_path):
    print("corner_table: ss_rc_low is not read from the ss folder, nor ss from ss_rc_low")
    write_run(tmp_path, "channel", SS_PASSIVES, [("loss_db", 14.1)])
    locked_ss = ct.Case(SS_PASSIVES.key, "ss", "ss")
    write_run(tmp_path / "other", "channel", locked_ss, [("loss_db", 13.0)])
    (tmp_path / "other" / "channel" / SS_PASSIVES.key / "spec" / "channel" / "ss").rename(
        tmp_path / "channel" / SS_PASSIVES.key / "spec" / "channel" / "ss")
    assert ct.read_run(tmp_path, "channel", SS_PASSIVES).figures["loss_db"] == (14.1, 14.1)
    assert ct.run_log(tmp_path / "channel" / SS_PASSIVES.key, "channel", locked_ss).parent.name == "ss"


def test_every_printed_value_is_judged(tmp_path):
    print("corner_table: repeated values of a figure give its worst, in both orders")
    write_run(tmp_path, "crossing", SS_COLD, [("l1e_setup_ps", 16.7), ("l1e_setup_ps", 12.1)])
    write_run(tmp_path, "crossing", FF_HOT, [("l1e_setup_ps", 12.1), ("l1e_setup_ps", 16.7)])
    for case in (SS_COLD, FF_HOT):
        run = ct.read_run(tmp_path, "crossing", case)
        assert run.figures["l1e_setup_ps"] == (12.1, 16.7)
        figure = next(figure for figure in ct.BENCHES["crossing"] if figure.name == "l1e_setup_ps")
        assert ct.judge(run, figure) == ("**12.10 (misses by 2.90)**", "miss")


def test_command_log_is_read(tmp_path):
    print("corner_table: a command bench's figures come from its command.log")
    write_run(tmp_path, "duty", SS_COLD, [("mismatch_trimmed_ps", 2.2684), ("rail_locks", 0)],
              log_name="command.log")
    run = ct.read_run(tmp_path, "duty", SS_COLD)
    assert run.figures == {"mismatch_trimmed_ps": (2.2684, 2.2684), "rail_locks": (0.0, 0.0)}


def test_doubled_wire_run_is_kept_apart(tmp_path):
    print("corner_table: the wscale 2 run of the same crossing is not read")
    iref = ct.IREF_CASES[2]
    assert iref.key == "ss_iref_0.9"
    write_run(tmp_path, "driver", iref, [("return_loss_db", 13.0)])
    doubled = ct.Case(iref.key, iref.title, "ss", (("irefscale", 0.9), ("wscale", 2)))
    write_run(tmp_path / "other", "driver", doubled, [("return_loss_db", 9.0)])
    (tmp_path / "other" / "driver" / iref.key / "spec" / "driver" / "ss_irefscale_0.9_wscale_2.0").rename(
        tmp_path / "driver" / iref.key / "spec" / "driver" / "ss_irefscale_0.9_wscale_2")
    run = ct.read_run(tmp_path, "driver", iref)
    assert run.figures["return_loss_db"] == (13.0, 13.0)
    wires = ct.wire_cases("driver")[3]
    assert wires.key == "ss_w2"
    write_run(tmp_path, "driver", wires, [("return_loss_db", 12.5)], label="ss wscale=2")
    assert ct.read_run(tmp_path, "driver", wires).figures["return_loss_db"] == (12.5, 12.5)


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
    assert ct.shortfall(setup, 9.0) == "6 ps short" and ct.shortfall(errors, 2.0) == "2 bits over"
    assert ct.change_text(setup, 30.0, 20.0) == "-10.00"
    assert ct.change_text(setup, 20.0, 30.0) == "+10.00"
    assert ct.change_text(errors, 0.0, 2.0) == "-2.00"
    assert ct.change_text(ct.Figure("power", "uW"), 80.0, 90.0) == "+10.00 (value)"


def test_missing_run_fails(tmp_path):
    print("corner_table: a run with no output is a failure")
    run = ct.read_run(tmp_path, "clkgen", SS_COLD)
    assert run.status == "failed" and "no output" in run.message
    lines, failures, _ = ct.corner_section("clkgen", [run])
    assert "**FAILED**" in lines[6]
    assert any("no output" in failure for failure in failures)
    write_run(tmp_path, "clkgen", FF_HOT, [("wck_freq_mhz", 781.25)])
    (tmp_path / "clkgen" / FF_HOT.key / "spec" / "clkgen" / "ff_hot_low" / "run.log").unlink()
    run = ct.read_run(tmp_path, "clkgen", FF_HOT)
    assert run.status == "failed" and "0 run logs" in run.message


def test_garbled_and_absent_figures_fail(tmp_path):
    print("corner_table: an unreadable or absent figure is a failure, never a zero")
    write_run(tmp_path, "channel", SS_COLD, [("loss_db", "1.4e1.2")])
    write_run(tmp_path, "channel", FF_HOT, [("delay_ns", 1.2)])
    runs = [ct.read_run(tmp_path, "channel", case) for case in (SS_COLD, FF_HOT)]
    lines, failures, misses = ct.corner_section("channel", runs)
    assert lines[6] == "| loss_db | dB | 13.5 to 14.5 | **FAILED: unreadable** | **FAILED: not printed** |"
    assert len(failures) == 2 and misses == []
    write_run(tmp_path, "channel", SS_PASSIVES, [("loss_db", 14.0), ("loss_db", "nan")])
    assert ct.read_run(tmp_path, "channel", SS_PASSIVES).figures["loss_db"] is None


def test_failed_run_fails(tmp_path):
    print("corner_table: a run that exits non-zero, or leaves no summary, is a failure even with figures")
    write_run(tmp_path, "serializer", SS_COLD, [("order_errors", 0)], exit_code=1)
    run = ct.read_run(tmp_path, "serializer", SS_COLD)
    assert run.status == "failed" and "exited with 1" in run.message
    write_run(tmp_path, "serializer", FF_HOT, [("order_errors", 0)], label="ff temp=125.0")
    run = ct.read_run(tmp_path, "serializer", FF_HOT)
    assert run.status == "failed" and "0 summary lines" in run.message
    write_refusal(tmp_path, "driver", ct.IREF_CASES[0], "irefscale")
    assert ct.read_run(tmp_path, "driver", ct.IREF_CASES[0]).status == "failed"
    write_refusal(tmp_path, "clkgen", SS_PASSIVES, "rscale")
    assert ct.read_run(tmp_path, "clkgen", SS_PASSIVES).status == "failed"


def test_page_is_written_and_exit_is_nonzero(tmp_path):
    print("corner_table: the page is written before a failing exit")
    output = tmp_path / "corners.md"
    assert ct.main(["corners", "--runs", str(tmp_path / "none"), "--output", str(output)]) == 1
    text = output.read_text()
    assert "**FAILED**" in text and "- Failure: clkgen at ss, -40 °C: no output" in text
    assert "Not yet run" not in text


def test_benches_left_out_are_named_without_figures(tmp_path):
    print("corner_table: with --only, the other benches are listed as not yet run, never with figures")
    for case in ct.CROSSINGS:
        write_run(tmp_path, "channel", case, [("loss_db", 14.0)])
    write_run(tmp_path, "clkgen", SS_COLD, [("wck_freq_mhz", 781.25)])
    output = tmp_path / "corners.md"
    assert ct.main(["corners", "--runs", str(tmp_path), "--output", str(output), "--only", "channel"]) == 0
    text = output.read_text()
    assert "### channel" in text and "### clkgen" not in text and "781" not in text
    assert "- Not yet run: clkgen, dcc_range, clock_path, serializer, crossing, ffe_delay, driver, detector, " \
           "word_source_check, duty" in text
    assert "The 4 runs took" in text
    assert ct.main(["corners", "--runs", str(tmp_path / "none"), "--output", str(output), "--only", "channel"]) == 1
    with pytest.raises(SystemExit):
        ct.main(["corners", "--runs", str(tmp_path), "--output", str(output), "--only", "nobench"])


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
    assert "| eye_height_mv | mV | at least 35 | 87.50 | **-23 (misses by 58)** | -110.50 |" in lines
    assert "| errors | bits | at most 0 | 0 | **2 (misses by 2)** | -2.00 |" in lines
    assert "| rank0_hold_ps | ps | at least 15 | 317.10 | not in the run | none |" in lines
    assert len(misses) == 2
    (spec / "values.csv").write_text("row,where,value,unit,netlist\neye_height,ss,eighty,mV,schematic\n")
    _, failures, _ = ct.lane_section(tmp_path, "run X")
    assert failures and "unreadable" in failures[0]
    _, failures, _ = ct.lane_section(tmp_path / "none", "run X")
    assert failures and "no values.csv" in failures[0]
