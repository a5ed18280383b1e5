"""Tests of the sel2 path study's measurements"""

import numpy as np
import pytest

from benches import sel2_path_study as study

PERIOD = study.CK_PERIOD
SEL2 = """.subckt sel2 A B AB BB CK CKB Y YB VDD VSS
N1 IA A VDD VDD pmos_lvt l=20n nfin=3 m=1
N3 M CK IA VSS nmos_lvt l=20n nfin=4 m=1
N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1
N21 YB Y VDD VDD pmos_lvt l=20n nfin=2 m=1
.ends"""


def square(t, start, period):
    # differential square wave, high in the first half of each period from start
    phase = np.mod(t - start, period)
    return np.where(phase < period / 2, 1.0, -1.0)


def waves(rise_delay, fall_delay):
    t = np.arange(0, 8 * PERIOD, 0.05e-12)
    clock = square(t, 10e-12, PERIOD)

    # output follows CK rises after rise_delay and CK falls after fall_delay
    phase = np.mod(t - 10e-12, PERIOD)
    out = np.where((phase >= rise_delay) & (phase < PERIOD / 2 + fall_delay), 1.0, -1.0)
    return t, clock, out


def test_edge_lag_known_answer_for_each_direction():
    t, clock, out = waves(12e-12, 15e-12)
    assert study.edge_lag(t, clock, out, "rising") == pytest.approx(12e-12, abs=0.1e-12)
    assert study.edge_lag(t, clock, out, "falling") == pytest.approx(15e-12, abs=0.1e-12)


def test_edge_lag_swapped_delays_swap_the_answer():
    t, clock, out = waves(15e-12, 12e-12)
    assert study.edge_lag(t, clock, out, "rising") == pytest.approx(15e-12, abs=0.1e-12)
    assert study.edge_lag(t, clock, out, "falling") == pytest.approx(12e-12, abs=0.1e-12)


def test_edge_lag_fails_without_output_edges_or_clock():
    t, clock, _ = waves(12e-12, 15e-12)
    with pytest.raises(study.StudyError):
        study.edge_lag(t, clock, np.ones_like(t), "rising")
    with pytest.raises(study.StudyError):
        study.edge_lag(t, np.ones_like(t), clock, "rising")


def test_variant_scales_branch_devices_only_and_adds_offsets():
    lines = SEL2.splitlines()
    text = study.variant(lines, 4, {"N9": 0.01})
    assert ".subckt sel2_study " in text and ".ends sel2_study" in text
    assert "N1 IA A VDD VDD pmos_lvt l=20n nfin=12 m=1" in text
    assert "N3 M CK IA VSS nmos_lvt l=20n nfin=16 m=1" in text
    assert "N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1 delvtrand=1.000000e-02" in text
    assert "N21 YB Y VDD VDD pmos_lvt l=20n nfin=2 m=1" in text


def test_variant_scales_the_junctions_with_the_fins():
    line = ("N3 M CK IA VSS nmos_lvt l=20n nfin=4 m=1 asej={4 * 27n * (54n-20n)} adej={4 * 27n * (54n-20n)} "
            "psej={4 * 2 * (54n-20n)} pdej={4 * 2 * (54n-20n)}")
    lines = [".subckt sel2 A B AB BB CK CKB Y YB VDD VSS", line,
             "N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1 asej={8 * 27n * (54n-20n)}", ".ends"]
    text = study.variant(lines, 2, {})
    assert "nfin=8 m=1 asej={8 * 27n * (54n-20n)} adej={8 * 27n * (54n-20n)}" in text
    assert "psej={8 * 2 * (54n-20n)} pdej={8 * 2 * (54n-20n)}" in text
    assert "N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1 asej={8 * 27n * (54n-20n)}" in text
    assert "{4 * " not in text


def test_devices_and_missing_cell():
    assert study.devices(SEL2.splitlines()) == [("N1", 3), ("N3", 4), ("N9", 8), ("N21", 2)]
    with pytest.raises(study.StudyError):
        study.read_sel2(".subckt other A\n.ends\n")
    with pytest.raises(study.StudyError):
        study.devices(["* nothing"])


def test_variant_scales_by_half_steps_to_whole_fins():
    text = study.variant([".subckt sel2 A B AB BB CK CKB Y YB VDD VSS",
                          "N1 IA A VDD VDD pmos_lvt l=20n nfin=6 m=1 asej={6 * 27n * (54n-20n)}",
                          "N3 M CK IA VSS nmos_lvt l=20n nfin=8 m=1 asej={8 * 27n * (54n-20n)}",
                          "N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1", ".ends"], 1.5, {})
    assert "N1 IA A VDD VDD pmos_lvt l=20n nfin=9 m=1 asej={9 * 27n * (54n-20n)}" in text
    assert "N3 M CK IA VSS nmos_lvt l=20n nfin=12 m=1 asej={12 * 27n * (54n-20n)}" in text
    assert "N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1" in text
    with pytest.raises(study.StudyError):
        study.scaled(1, 0.25)


def test_clock_fins_counts_each_phase_apart():
    lines = [".subckt sel2 A B AB BB CK CKB Y YB VDD VSS",
             "N3 M CK IA VSS nmos_lvt l=20n nfin=8 m=1",
             "N4 IA CKB M VDD pmos_lvt l=20n nfin=6 m=2",
             "N7 M CKB IB VSS nmos_lvt l=20n nfin=5 m=1",
             "N9 Y M VDD VDD pmos_lvt l=20n nfin=8 m=1", ".ends"]
    assert study.clock_fins(lines) == {"CK": 8, "CKB": 17}
    swapped = [line.replace(" CK ", " XX ").replace(" CKB ", " CK ").replace(" XX ", " CKB ") for line in lines]
    assert study.clock_fins(swapped) == {"CK": 17, "CKB": 8}
    with pytest.raises(study.StudyError):
        study.clock_fins(lines[:1] + lines[2:])
