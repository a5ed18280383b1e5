"""Known answers for the driver and channel bench measurements"""

import os
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "asap7"

from ngspice_decks import figure, run  # noqa: E402


def tt_header(folder):
    # Write the corner header and the leaf cells as signoff would at tt
    model = PDK / "models" / "ngspice" / "7nm_TT.pm"
    osdi = PDK / "models" / "osdi" / "bsimcmg.osdi"
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    if not model.is_file() or not osdi.is_file() or not cells:
        pytest.fail("the ASAP7 models or the netlisted cells are missing (run make all)")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    return "\n".join([f".include {model}", ".temp 25", ".param vdd=0.7 rscale=1 cscale=1 cwire=0.15f wscale=1",
                      ".include cells.spice", ""])


def test_driver_return_loss_of_a_known_rc_load(tmp_path):
    print("driver bench: de-embedded return loss of 60 ohm and 200 fF a side")
    bench = (ROOT / "benches" / "driver.sp").read_text()
    lines = []
    for name in ("zmeas", "zdriver", "loss", "worst"):
        lines.append(re.search(rf"(?m)^let {name} = .*$", bench).group(0))
    deck = (CASES / "driver_rc_load.sp").read_text().replace("MEASUREMENT", "\n".join(lines))
    deck = deck.replace("{vdd}", "0.7")
    worst = figure(run(tmp_path, deck), "worst")

    # Differential load of 120 ohm and 100 fF against the 100 ohm reference, worst at 6.25 GHz
    omega = 2 * np.pi * np.linspace(100e6, 6.25e9, 125)
    load = 1 / (1 / 120 + 1j * omega * 100e-15)
    expected = np.min(-20 * np.log10(np.abs((load - 100) / (load + 100))))
    assert worst == pytest.approx(expected, abs=0.01)


def test_driver_deemphasis_with_the_post_tap_swapped_is_negative(tmp_path):
    print("driver bench: de-emphasis with POST and POSTB swapped")
    bench = (ROOT / "benches" / "driver.sp").read_text()
    swapped = re.sub(r"(?m)^(xdut PRE PREB MAIN MAINB) POST POSTB ", r"\1 POSTB POST ", bench)
    assert swapped != bench
    swapped = swapped.replace(".include spice/ffe_driver.sp", f".include {ROOT / 'spice' / 'ffe_driver.sp'}")
    title, rest = swapped.split("\n", 1)
    log = run(tmp_path, title + "\n" + tt_header(tmp_path) + rest)
    assert figure(log, "deemphasis_db") < -3


def lone_bit_deck(lone_peak, run_overshoot, with_run=True):
    # Feed the main-31 lines of the bench a known pad waveform, 0.2 V settled either way
    bench = (ROOT / "benches" / "driver.sp").read_text().splitlines()
    start = bench.index('echo "driver bench: tran, main 31"')
    stop = next(i for i, line in enumerate(bench) if i > start and line.startswith("set lone_ratio"))
    run_points = "500p 0 520p {} 540p 0.2 800p 0.2 820p 0 840p -0.2".format(run_overshoot) if with_run else ""
    differential = f"0 -0.2 280p -0.2 300p {lone_peak} 310p {lone_peak} 330p -0.2 480p -0.2 {run_points} 1160p -0.2"
    return "\n".join([
        "lone bit lines of the driver bench",
        f"vdiff TXP TXN pwl({differential})",
        "vtxn TXN 0 0.5",
        ".subckt driver_stub", "vtail tail_main 0 0.3", ".ends",
        "xdut driver_stub",
        ".control", "set ui = 40e-12", *bench[start:stop + 1],
        'echo "lone_bit_swing_ratio = $lone_ratio"',
        ".endc", ".end", ""])


@pytest.mark.parametrize("lone_peak, run_overshoot, expected", [(0.1, 0.3, 0.5), (0.25, 0.22, 1.25), (-0.2, 0.2, -1.0)])
def test_driver_lone_bit_ratio_of_a_known_waveform(tmp_path, lone_peak, run_overshoot, expected):
    print(f"driver bench: lone bit at {lone_peak} V against a 0.2 V run that peaks at {run_overshoot} V")
    log = run(tmp_path, lone_bit_deck(lone_peak, run_overshoot))
    assert figure(log, "lone_bit_swing_ratio") == pytest.approx(expected, abs=0.005)


def test_driver_lone_bit_ratio_fails_without_the_run(tmp_path):
    print("driver bench: lone bit with no run of ones to settle on")
    with pytest.raises(AssertionError):
        run(tmp_path, lone_bit_deck(0.1, 0.2, with_run=False))


def test_channel_loss_of_a_known_attenuator(tmp_path):
    print("channel bench: loss of a matched 10 dB attenuator")
    bench = (ROOT / "benches" / "channel.sp").read_text()
    assert ".include spice/channel.sp" in bench
    deck = bench.replace(".include spice/channel.sp", (CASES / "channel_attenuator.sp").read_text())
    deck = deck.replace("{vdd}", "0.7")
    log = run(tmp_path, deck)
    assert figure(log, "loss_db") == pytest.approx(10.0, abs=0.005)
    assert figure(log, "loss_6g25_db") == pytest.approx(10.0, abs=0.005)
    assert figure(log, "loss_receiver_db") > 10.1
