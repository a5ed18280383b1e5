"""Result tables written from a sign-off run"""

import shutil
from pathlib import Path

import pytest

from scripts import results_tables as tables

CASES = Path(__file__).resolve().parent / "cases" / "results"
REVISION = "abc1234"


@pytest.fixture
def project(tmp_path):
    # Copy the self-written run and both pages, so that each test can spoil its own copy
    shutil.copytree(CASES / "run", tmp_path / "run")
    (tmp_path / "doc").mkdir()
    shutil.copy(CASES / "readme.md", tmp_path / "README.md")
    shutil.copy(CASES / "datasheet.md", tmp_path / "doc" / "datasheet.md")
    shutil.copy(CASES / "model.md", tmp_path / "doc" / "model.md")
    return tmp_path


def generate(project, revision=REVISION, run=None):
    return tables.main(["--run", str(run or project / "run"), "--revision", revision, "--root", str(project)])


def pages(project):
    return tuple((project / page).read_text() for page in ("README.md", "doc/datasheet.md", "doc/model.md"))


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new))


def refused(project, capsys, message):
    before = pages(project)
    assert generate(project) == 1
    assert message in capsys.readouterr().err
    assert pages(project) == before


# Known figures in their cells


def test_figures_land_in_their_cells(project):
    print("tables: rows from values.csv and figures from the logs land in the right cells")
    assert generate(project) == 0
    readme, datasheet, model = pages(project)
    for text in (readme, datasheet):
        assert ("| Far-end eye height at the best phase, chosen taps, at the logic's trim code (at least 35 mV at ss) "
                "| 89.1 mV | 87.8 mV | 86.9 mV | transistors | lane |") in text
        assert "| Energy from clock input to pad (at most 1.8 pJ/bit at tt) | 0.300 pJ/bit | 0.270 pJ/bit " \
               "| 0.332 pJ/bit | transistors | lane |" in text
        assert "| Rank 0 setup / hold at the slice's pins (plan: at least 15 ps) | 352 / 286 ps | 57 / 582 ps " \
               "| 504 / 136 ps | transistors | lane |" in text
        assert "| 61.37 UI | 63.05 UI | 60.42 UI |" in text
        assert "|  | 2.1 % |  | model and transistors | lane |" in text
        assert "| Chosen taps (pre, main, post) | 1, 22, 9 | 2, 21, 9 | 1, 22, 9 | model | model, lane |" in text
        assert "| 0.62 / 2.85 mV | 0.54 / 2.64 mV | 0.69 / 2.78 mV |" in text
    assert "| lane, cpu_s_per_bit (CPU s a simulated UI) | 1.20 | 1.26 | 1.29 | 1.25 |" in readme
    assert "| lane, CPU s of the model's block decks inside the lane bench | 199 | 189 | 221 | 153 |" in readme
    assert "| flow, CPU s of the flow and its timing (one run, no corners) | 574 |  |  |  |" in readme
    for text in (readme, datasheet):
        assert "| Logic bench failures, unreachable case included (0) | 0 of 3 cases |  |  |" in text
        assert "| Worst setup slack at the slow library corner, 5 % derate (at least 0) | 33.9 ps |  |  |" in text
    assert "| Logic power at 781.25 MHz, typical library, vectorless | 720 µW |" in datasheet
    assert "| 267.7 to 581.1 ps |" in datasheet and "| 270 / 565 / 120 ps |" in datasheet
    assert "| 1 (chosen) | 1, 22, 9: 89.1 / 90.4 mV | 2, 21, 9: 87.8 / 89.9 mV | 1, 22, 9: 86.9 / 88.0 mV |" \
        in datasheet
    assert "| 3 | 2, 20, 8: 85.0 / 85.6 mV | 2, 20, 8: 82.9 / 82.8 mV | 2, 20, 8: 82.6 / 83.3 mV |" in datasheet
    assert "| Far-end eye height at the best phase, chosen taps (at least 35 mV) | ss | 87.8 mV | 82.7 mV | transistors | lane |" \
        in datasheet
    assert "| Chosen taps (pre, main, post) | ss | 2, 21, 9 | 1, 21, 10 | model | lane |" in datasheet
    assert "| Output return loss to 6.25 GHz (at least 10 dB) | ff | 14.1 dB | 13.6 dB |" in datasheet

    # The trace holds 4 RESET, 64 SETTLE and 100, 120 or 90 DCC cycles, then 80 in TAPS
    assert "| Duty loop alone, both locks (cycles in DCC) | 100 cycles (128 ns) | 120 cycles (154 ns) " \
           "| 90 cycles (115 ns) |" in datasheet
    assert "| 68 cycles (87 ns), then 168 cycles (215 ns) |" in datasheet
    assert "| 248 cycles (317 ns) | 268 cycles (343 ns) | 238 cycles (305 ns) |" in datasheet
    assert "| 90 / 46, applied 68 | 88 / 31, applied 60 | 86 / 59, applied 73 |" in datasheet
    assert "| Chosen codes (pre / main / post) | 1 / 22 / 9 | 2 / 21 / 9 | 1 / 22 / 9 | 1 / 21 / 10 |" in model
    assert "| eye_height_mv (at least 35) | 90.42 | 89.93 | 88.01 | 84.39 |" in model
    assert "| -0.408 / -0.534 | -0.648 / 1.345 | -0.314 / -0.699 |  |" in model
    assert "| Lock codes (SWAP clear / set) and trim code | 90 / 46, 68 | 88 / 31, 60 | 86 / 59, 73 | 65 (trim) |" \
        in model


def test_markers_name_the_run_and_text_outside_stays(project):
    print("tables: the markers name the script and revision, and the rest of each page is kept")
    assert generate(project) == 0
    readme, datasheet, _ = pages(project)
    assert readme.count("<!-- begin table results: generated by scripts/results_tables.py from the sign-off run "
                        "of revision abc1234 in ") == 1
    assert "Text between the tables stays." in readme and "| placeholder |" not in readme
    assert datasheet.startswith("# Test datasheet\n") and datasheet.endswith("The end of the page.\n")

    # A second run on a later revision gives the same tables under the new revision
    assert generate(project, "1234abcd") == 0
    again = pages(project)
    assert again[0].replace("1234abcd", REVISION) == readme
    assert again[1].replace("1234abcd", REVISION) == datasheet


def test_rows_in_either_order_give_the_same_tables(project):
    print("tables: values.csv in reverse order and logs with lines reversed give the same pages")
    assert generate(project) == 0
    forward = pages(project)
    shutil.copy(CASES / "readme.md", project / "README.md")
    shutil.copy(CASES / "datasheet.md", project / "doc" / "datasheet.md")
    shutil.copy(CASES / "model.md", project / "doc" / "model.md")
    values = project / "run" / "spec" / "values.csv"
    header, *rows = values.read_text().splitlines()
    values.write_text("\n".join([header] + rows[::-1]) + "\n")
    log = project / "run" / "spec" / "lane" / "tt" / "command.log"
    log.write_text("\n".join(log.read_text().splitlines()[::-1]) + "\n")
    assert generate(project) == 0
    assert pages(project) == forward


# Missing and garbled input


@pytest.mark.parametrize("old, new, message", [
    ("eye_height,ss,87.81,mV,schematic\n", "", "no row eye_height at ss"),
    ("model_agreement_wires_doubled,ss wscale=2,2.08,%,schematic\n", "",
     "model_agreement_wires_doubled at ss wscale=2"),
    ("eye_height,ss,87.81,", "eye_height,ss,eighty,", "not a number"),
    ("eye_height,ss,87.81,", "eye_height,ss,nan,", "not a number"),
    ("return_loss,tt,13.34,dB,schematic", "return_loss,tt,13.34,dB", "fields"),
    ("return_loss,tt,", "return_loss,xx,", "names no corner"),
    ("return_loss,ff wscale=2,", "return_loss,ff rscale=2,", "not a wire scale"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "does not start with"),
    ("return_loss,tt,13.34,dB,schematic", "return_loss,tt,13.34,dB,schematic\nreturn_loss,tt,13.4,dB,schematic",
     "twice"),
])
def test_missing_or_garbled_value_rows_fail(project, capsys, old, new, message):
    print(f"tables: values.csv with {message} is refused")
    replace_in(project / "run" / "spec" / "values.csv", old, new)
    refused(project, capsys, message)


@pytest.mark.parametrize("log, old, new, message", [
    ("lane/tt/command.log", "latency_ui = 61.37\n", "", "prints no latency_ui"),
    ("lane/ss/command.log", "rank0_hold_ps = 581.6", "rank0_hold_ps = n/a", "not a number"),
    ("lane/ff/command.log", "trim_code = 67\n", "trim_code = 67\ntrim_code = 68\n", "prints trim_code as"),
    ("lane/ss_wscale_2/command.log", "model: block simulations took 153 CPU s", "model: blocks", "holds 0 lines"),
    ("driver/ss/run.log", "vb_ripple_mv = 0.54\n", "", "prints no vb_ripple_mv"),
    ("logic/tt/command.log", "case ", "test ", "holds no line like"),
    ("model/ff/model/trim_trace.txt", "cycle state", "cycle phase", "does not start with the header"),
])
def test_missing_or_garbled_log_figures_fail(project, capsys, log, old, new, message):
    print(f"tables: {log} with {message} is refused")
    replace_in(project / "run" / "spec" / log, old, new)
    refused(project, capsys, message)


@pytest.mark.parametrize("removed, message", [
    ("spec/duty/ss/command.log", "holds 0 of command.log and run.log"),
    ("spec/flow", "no flow run at tt"),
    ("spec/lane/ss_wscale_2", "no lane run at ss with wires at 2"),
    ("spec/model/tt/model/trim_trace.txt", "no trace"),
    ("spec/values.csv", "no values at"),
    ("spec", "no sign-off run at"),
])
def test_missing_run_parts_fail(project, capsys, removed, message):
    print(f"tables: a run without {removed} is refused")
    path = project / "run" / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    refused(project, capsys, message)


def test_a_missing_run_or_revision_fails(project, capsys):
    print("tables: a missing run folder and a revision that is not a hash are refused")
    before = pages(project)
    assert generate(project, run=project / "nothing") == 1
    assert "no sign-off run at" in capsys.readouterr().err
    for revision in ("", "HEAD", "abc12", "abc1234-dirty"):
        assert generate(project, revision) == 1
        assert "is not a git revision" in capsys.readouterr().err
    assert pages(project) == before


# Markers


@pytest.mark.parametrize("page, old, new, message", [
    ("README.md", "<!-- end table cost -->\n", "", "0 end markers of table cost"),
    ("README.md", "<!-- begin table cost: to be generated; do not edit -->\n", "", "0 begin and 1 end"),
    ("doc/datasheet.md", "## Logic\n", "<!-- begin table logic: to be generated; do not edit -->\n",
     "2 begin and 1 end markers of table logic"),
    ("doc/datasheet.md", "The end of the page.", "<!-- end table wires -->", "1 begin and 2 end"),
    ("doc/datasheet.md", "<!-- end table results -->\n", "", "0 end markers of table results"),
    ("doc/datasheet.md", "The end of the page.", "<!-- begin table power: to be generated; do not edit -->",
     "does not write for it: power"),
    ("README.md", "| placeholder |\n<!-- end table results -->\n\nText between the tables stays.\n\n"
                  "<!-- begin table cost: to be generated; do not edit -->\n<!-- end table cost -->",
     "<!-- end table cost -->\n<!-- begin table cost: to be generated; do not edit -->\n<!-- end table results -->",
     "ends table cost before it begins"),
])
def test_missing_or_doubled_markers_fail(project, capsys, page, old, new, message):
    print(f"tables: {page} with {message} is refused")
    replace_in(project / page, old, new)
    refused(project, capsys, message)


def test_duty_and_clock_path_rows_land_in_their_cells(project):
    print("tables: the 3-sigma, 55/45 and clock path rows carry their corners' figures")
    assert generate(project) == 0
    readme, datasheet, _ = pages(project)
    for text in (readme, datasheet):
        assert "(project row, at most 3 ps) | 1.94 ps | 2.82 ps | 1.37 ps |" in text
        assert "nominal device (project rows, at most 3 ps) | 0.03 / 0.06 ps | 0.18 / 0.10 ps | 0.26 / 0.09 ps |" in text
        assert "shorter (project rows, 0) | 0 / 0 | 0 / 0 | 0 / 1 |" in text
        assert "and the applied code | 65 / 65, applied 65 | 70 / 71, applied 71 | 69 / 69, applied 69 |" in text
        assert "(project row, at most 0.2 ps) | 0.017 ps | 0.099 ps | 0.002 ps |" in text
        assert "(project row, at most 0.2 ps at ss) |  | 0.178 ps |  |" in text
        assert "(project rows, 0.8 to 1.2) | 1.013 / 1.014 | 1.082 / 1.086 | 1.000 / 1.001 |" in text
        assert "at least 95 % at ss) | 98.0 % | 97.5 % | 97.8 % |" in text


def test_driver_margin_and_supply_rows_land_in_their_cells(project):
    print("tables: the tap write, tail, common-mode and supply network rows carry their figures")
    assert generate(project) == 0
    readme, datasheet, _ = pages(project)
    for text in (readme, datasheet):
        assert "(project row, at least 90 %) | 96.2 % | 97.7 % | 94.7 % | transistors | driver |" in text
        assert "(project row, at least 0.2 V at ss) | 0.306 V | 0.261 V | 0.352 V | transistors | driver |" in text
        assert "(aim: at most 20 mVpp) | 23.8 mVpp | 13.7 mVpp | 31.0 mVpp | transistors | driver |" in text
        assert "(project row, 0 at ss) |  | 0 of 128 |  | transistors | lane_supply |" in text
        assert "| 87.5 mV / 0.843 UI |" in text
        assert "| 16.1 mV, lowest 647.3 mV |" in text
    assert "| lane_supply, ngspice CPU s of the chosen setting behind the supply network (cpu_s) |  | 185 |  |  |" \
        in readme


def test_missing_supply_network_run_fails(project, capsys):
    print("tables: a run without the supply network bench must not write the pages")
    shutil.rmtree(project / "run" / "spec" / "lane_supply")
    before = pages(project)
    assert generate(project) == 1
    assert "lane_supply" in capsys.readouterr().err
    assert pages(project) == before
