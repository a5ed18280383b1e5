# Logic bench and reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from prbs import lfsr_bits, words  # noqa: E402
from benches.cores import run_simulation  # noqa: E402

# CPU limit of one Icarus compile or of the reset test, which take a few seconds
ICARUS_CPU_S = 120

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
    shutil.copy(ROOT / "benches" / "cores.py", folder / "benches")
    if model:
        (folder / "model").mkdir()
        shutil.copy(ROOT / "model" / "duty_path.sv", folder / "model")


def unknown_outputs(folder):
    image = folder / "reset.vvp"
    sources = [str(folder / "rtl" / "bench" / "logic_reset_tb.sv")] + [str(folder / "rtl" / name) for name in RTL]
    run_simulation(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image), *sources], ICARUS_CPU_S,
                   check=True)
    done = run_simulation(["vvp", "-n", str(image)], ICARUS_CPU_S, check=True, capture_output=True, text=True)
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


def bench_failures(folder):
    """Run benches/logic_bench.sh in a copy and return its failures figure and the failed cases."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run(["bash", "benches/logic_bench.sh"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert len(found) == 1, done.stdout
    return int(found[0]), sorted(re.findall(r"(?m)^case (\S+): FAIL", done.stdout))


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new))


def test_bench_fails_when_the_dcc_time_out_cannot_fire(tmp_path):
    need_icarus()
    copy_project(tmp_path)
    print("raising DCC_TIMEOUT to 8192, past the 5151 cycles of the once-reversing detector")
    edit(tmp_path / "rtl" / "bastap_logic.sv", "parameter int DCC_TIMEOUT = 4096,", "parameter int DCC_TIMEOUT = 8192,")
    failures, failed = bench_failures(tmp_path)
    print(f"failures = {failures}: {failed}")
    assert failed == ["timeout_dcc_and_taps", "timeout_dcc_once_reversing"]
    assert failures == 2


def test_bench_fails_when_a_refused_write_ends_taps(tmp_path):
    need_icarus()
    copy_project(tmp_path)
    print("letting a refused TAPS write count as the host's write, its codes still refused")
    edit(tmp_path / "rtl" / "bastap_registers.sv", "              tap_error <= 1'b1;\n",
         "              tap_error <= 1'b1;\n              taps_written <= 1'b1;\n")
    failures, failed = bench_failures(tmp_path)
    print(f"failures = {failures}: {failed}")
    assert failed == ["timeout_taps_stale_and_refused_writes"]
    assert failures == 1


STATUS_TOP = "assign status = {swap, trim,"


def test_bench_fails_when_status_reads_back_the_loop_in_manual(tmp_path):
    need_icarus()
    copy_project(tmp_path)
    print("reading back the loop's trim and swap in STATUS, which differ from the pins in manual only")
    edit(tmp_path / "rtl" / "bastap_logic.sv", STATUS_TOP, "assign status = {loop_swap, loop_trim,")
    failures, failed = bench_failures(tmp_path)
    print(f"failures = {failures}: {failed}")
    assert failed == ["manual_trim"]
    assert failures == 1


@pytest.mark.parametrize("top", ["{dcc_swap, dcc_code,", "{trim, swap,"])
def test_bench_fails_on_a_wrong_status_read_back(tmp_path, top):
    need_icarus()
    copy_project(tmp_path)
    print(f"reading back {top} in STATUS[31:24]")
    edit(tmp_path / "rtl" / "bastap_logic.sv", STATUS_TOP, f"assign status = {top}")
    failures, failed = bench_failures(tmp_path)
    print(f"failures = {failures}: {failed}")
    for name in ("bring_up_tt", "converge_ss_error_+0.00_offset_+1.2", "unreachable_tt_-12ps",
                 "opposite_rails_stuck_high", "timeout_dcc_once_reversing", "manual_trim"):
        assert name in failed
    assert ("reset_values" in failed) == (top == "{trim, swap,")
    assert failures == len(failed) >= 60


# Clock the PRBS31 generator with reset held for two edges, then print every word
PRBS31_BENCH = """
`timescale 1ps / 1ps
module prbs31_word_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [31:0] word;

  prbs31_word generator (.clk(clk), .rst_n(rst_n), .word(word));

  always #640 clk = ~clk;

  initial begin
    repeat (2) @(posedge clk);
    #1 $display("word %h", word);
    rst_n = 1'b1;
    repeat (39) begin
      @(posedge clk);
      #1 $display("word %h", word);
    end
    $finish;
  end
endmodule
"""


def test_prbs31_matches_reference(tmp_path):
    need_icarus()
    print("simulating 40 words of rtl/prbs31_word.sv")
    bench = tmp_path / "prbs31_word_tb.sv"
    bench.write_text(PRBS31_BENCH)
    image = tmp_path / "prbs31_word_tb.vvp"
    run_simulation(["iverilog", "-g2012", "-Wall", "-s", "prbs31_word_tb", "-o", str(image), str(bench),
                    str(ROOT / "rtl" / "prbs31_word.sv")], ICARUS_CPU_S, check=True)
    done = run_simulation(["vvp", "-n", str(image)], ICARUS_CPU_S, check=True, capture_output=True, text=True)
    found = [int(line.split()[1], 16) for line in done.stdout.splitlines() if line.startswith("word ")]

    print("comparing with x^31 + x^28 + 1 from an all-ones seed, and with x^31 + x^27 + 1")
    assert found == words(lfsr_bits(32 * 40, (1 << 31) - 1, 31, 28))
    assert found != words(lfsr_bits(32 * 40, (1 << 31) - 1, 31, 27))
