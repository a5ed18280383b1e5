# PRBS7 reference and generator tests

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from prbs import lfsr_bits, prbs7_bits, words  # noqa: E402
from benches.cores import run_simulation  # noqa: E402

# Compiling and simulating a few words takes well under a second
ICARUS_CPU_S = 60

CYCLES = 12

# Clock the generator with reset held for two edges, then print every word
TESTBENCH = """
`timescale 1ps / 1ps
module prbs7_word_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [31:0] word;

  prbs7_word generator (.clk(clk), .rst_n(rst_n), .word(word));

  always #640 clk = ~clk;

  initial begin
    repeat (2) @(posedge clk);
    #1 $display("word %h", word);
    rst_n = 1'b1;
    repeat (CYCLES) begin
      @(posedge clk);
      #1 $display("word %h", word);
    end
    $finish;
  end
endmodule
""".replace("CYCLES", str(CYCLES - 1))


def period(bits):
    return next(p for p in range(1, len(bits) // 2) if bits[p:] == bits[:-p])


def test_period_is_127():
    print("checking the period of PRBS7")
    assert period(prbs7_bits(600)) == 127


def test_ones_and_zeros_per_period():
    print("counting ones and zeros in one period")
    bits = prbs7_bits(127)
    assert bits.count(1) == 64
    assert bits.count(0) == 63


def test_first_bits_by_hand():
    # Seed 0x7f sends seven ones, then b[n] = b[n-6] ^ b[n-7] gives
    # six zeros, a one at n = 13, and ones at n = 19, 20 and 25.
    print("comparing the first bits with a hand calculation")
    expected = [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1, 1] + [0] * 4 + [1]
    assert prbs7_bits(26, 0x7F) == expected

    # Seed 0x01 sends 1000000, then 1000001 1000010 1000111
    expected = [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]
    assert prbs7_bits(28, 0x01) == expected


def test_wrong_polynomial_is_detected():
    print("checking that x^7 + x^5 + 1 fails the same tests")
    wrong = lfsr_bits(600, 0x7F, 7, 5)
    assert period(wrong) != 127
    assert wrong[:26] != prbs7_bits(26, 0x7F)


def test_zero_seed_is_rejected():
    print("checking that a zero seed is refused")
    with pytest.raises(ValueError):
        prbs7_bits(10, 0)


def test_words_put_the_first_bit_in_bit_0():
    print("packing bits into words")
    assert words([1] + [0] * 31) == [1]
    assert words([0] * 31 + [1]) == [1 << 31]


def test_rtl_matches_reference(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to simulate rtl/prbs7_word.sv")

    print("compiling rtl/prbs7_word.sv in Icarus")
    bench = tmp_path / "prbs7_word_tb.sv"
    bench.write_text(TESTBENCH)
    image = tmp_path / "prbs7_word_tb.vvp"
    run_simulation(["iverilog", "-g2012", "-Wall", "-s", "prbs7_word_tb", "-o", str(image),
                    str(bench), str(ROOT / "rtl" / "prbs7_word.sv")], ICARUS_CPU_S, check=True)

    print(f"simulating {CYCLES} words")
    done = run_simulation(["vvp", "-n", str(image)], ICARUS_CPU_S, check=True, capture_output=True, text=True)
    found = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("word ")]
    assert len(found) == CYCLES
    assert not any(set(text) & set("xXzZ") for text in found), found

    print("comparing the words with the reference")
    expected = words(prbs7_bits(32 * CYCLES, 0x7F))
    assert [int(text, 16) for text in found] == expected


def synthetic_run(delay, flip=None):
    """Clock and data sampled every picosecond, with data launched `delay` after each clock rise."""
    import word_source_check as check

    vdd, step = 0.7, 1e-12
    rises = [check.FIRST_EDGE + k * check.PERIOD for k in range(check.RESET_EDGES + check.WORDS + 1)]
    sent = words(prbs7_bits(32 * (check.WORDS + 1), 0x7F))
    if flip is not None:
        sent[flip[0]] ^= 1 << flip[1]
    times = [n * step for n in range(int(rises[-1] / step))]
    clock = [vdd if (t - check.FIRST_EDGE) % check.PERIOD < check.PERIOD / 2 and t >= check.FIRST_EDGE else 0.0
             for t in times]
    data = [[] for _ in range(32)]
    for t in times:
        launched = sum(rise + delay <= t for rise in rises)
        word = sent[launched - 2] if launched >= 2 else 0
        for bit in range(32):
            data[bit].append(vdd * ((word >> bit) & 1))
    return check, times, clock, data, vdd


def test_check_finds_launch_delay():
    print("measuring a synthetic word source with a 100 ps launch")
    check, times, clock, data, vdd = synthetic_run(100e-12)
    word_errors, bit_errors, undecided, delays = check.compare(times, clock, data, vdd)
    assert (word_errors, bit_errors, undecided) == (0, 0, 0)
    assert abs(sum(delays) / len(delays) - 100e-12) < 1.5e-12


def test_check_counts_a_wrong_bit():
    print("flipping one bit of word 3")
    check, times, clock, data, vdd = synthetic_run(100e-12, flip=(3, 17))
    word_errors, bit_errors, _, _ = check.compare(times, clock, data, vdd)
    assert (word_errors, bit_errors) == (1, 1)


def test_check_refuses_short_or_garbled_runs(tmp_path):
    print("feeding the check a short run and a garbled file")
    check, times, clock, data, vdd = synthetic_run(100e-12)
    cut = len(times) // 3
    with pytest.raises(SystemExit):
        check.compare(times[:cut], clock[:cut], [trace[:cut] for trace in data], vdd)
    garbled = tmp_path / "waves.txt"
    garbled.write_text("time v(wck)\n0 0\n1e-12 0.7\n")
    with pytest.raises(SystemExit):
        check.read_waves(garbled)
