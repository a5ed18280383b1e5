# Logic bench and reset test

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ["bastap_logic.sv", "bastap_registers.sv", "bastap_sequencer.sv", "duty_loop.sv",
       "prbs7_word.sv", "prbs31_word.sv"]


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the logic benches")


def copy_project(folder, model=True):
    """The files that benches/logic_bench.sh reads, copied into a fresh folder."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "tests" / "cases", folder / "tests" / "cases")
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "logic_bench.sh", folder / "benches")
    if model:
        (folder / "model").mkdir()
        shutil.copy(ROOT / "model" / "duty_path.sv", folder / "model")


def unknown_outputs(folder):
    image = folder / "reset.vvp"
    sources = [str(folder / "rtl" / "bench" / "logic_reset_tb.sv")] + [str(folder / "rtl" / name) for name in RTL]
    subprocess.run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = re.findall(r"(?m)^unknown_outputs = (\d+)$", done.stdout)
    assert len(found) == 1, done.stdout
    return int(found[0])


def test_reset_test_counts_an_unreset_register(tmp_path):
    need_icarus()
    copy_project(tmp_path)
    print("running the reset test on the logic as it is")
    assert unknown_outputs(tmp_path) == 0

    print("dropping the reset of postcode, four output bits")
    top = tmp_path / "rtl" / "bastap_logic.sv"
    text = top.read_text()
    assert text.count("postcode <= 4'd8;") == 1
    top.write_text(text.replace("postcode <= 4'd8;", ""))
    assert unknown_outputs(tmp_path) == 4


def test_bench_fails_without_its_model(tmp_path):
    need_icarus()
    copy_project(tmp_path, model=False)
    print("running the bench with model/duty_path.sv missing")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run(["bash", "benches/logic_bench.sh"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not re.search(r"(?m)^failures = ", done.stdout)
