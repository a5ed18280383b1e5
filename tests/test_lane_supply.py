"""Lane behind the package and grid"""

import types

import numpy as np
import pytest

from benches import lane

VDD = 0.665
TAPS = {"pre": 2, "main": 21, "post": 9}
CORNER = {"corner": "ss", "process": "ss", "vdd": VDD, "header": "h", "netlist": "n"}
NETWORK_ELEMENTS = ["Rpackage_vdd", "Lpackage_vdd", "Rgrid_vdd", "Rpackage_vss", "Lpackage_vss", "Rgrid_vss",
                    "Cdecap", "Rdecap"]


@pytest.fixture(autouse=True)
def default_line(monkeypatch):
    monkeypatch.delenv(lane.LENGTH_VARIABLE, raising=False)


def rails(t, high_amplitude, low_amplitude, frequency=1.3e9):
    # Swing the rails in opposite phase about a 0.66 V supply
    wave = np.sin(2 * np.pi * frequency * t)
    return 0.66 + high_amplitude * wave, -low_amplitude * wave


# Die supply figures

def test_die_supply_reads_a_known_ripple():
    print("lane supply: rails of 10 and 5 mV in opposite phase")
    t = np.arange(0, 10e-9, 1e-12)
    high, low = rails(t, 10e-3, 5e-3)
    ripple, lowest, mean = lane.die_supply(t, high, low, 2e-9, 9e-9)
    assert ripple == pytest.approx(30e-3, rel=1e-3)
    assert lowest == pytest.approx(0.645, abs=1e-5)
    assert mean == pytest.approx(0.66, abs=2e-4)


def test_die_supply_keeps_to_its_window():
    print("lane supply: a 50 mV dip before the window and a 3 mV step inside it")
    t = np.arange(0, 10e-9, 1e-12)
    high = np.full_like(t, 0.66)
    high[(t > 1e-9) & (t < 1.2e-9)] = 0.61
    high[t > 6e-9] = 0.657
    low = np.zeros_like(t)
    ripple, lowest, mean = lane.die_supply(t, high, low, 4e-9, 8e-9)
    assert ripple == pytest.approx(3e-3, abs=1e-9)
    assert lowest == pytest.approx(0.657, abs=1e-9)
    assert mean == pytest.approx(0.6585, abs=1e-5)


@pytest.mark.parametrize("order", ["dip first", "peak first"])
def test_die_supply_finds_the_dip_and_the_peak_in_either_order(order):
    print(f"lane supply: a 12 mV dip and an 8 mV peak, {order}")
    t = np.arange(0, 10e-9, 1e-12)
    high = np.full_like(t, 0.66)
    early, late = (t > 3e-9) & (t < 3.1e-9), (t > 6e-9) & (t < 6.1e-9)
    high[early if order == "dip first" else late] -= 12e-3
    high[late if order == "dip first" else early] += 8e-3
    ripple, lowest, _ = lane.die_supply(t, high, np.zeros_like(t), 2e-9, 9e-9)
    assert ripple == pytest.approx(20e-3, abs=1e-9)
    assert lowest == pytest.approx(0.648, abs=1e-9)


def test_die_supply_takes_ground_bounce_off_the_supply():
    print("lane supply: ground rising 20 mV under a steady supply")
    t = np.arange(0, 10e-9, 1e-12)
    high = np.full_like(t, 0.66)
    low = np.where(t > 5e-9, 20e-3, 0.0)
    ripple, lowest, _ = lane.die_supply(t, high, low, 2e-9, 9e-9)
    assert ripple == pytest.approx(20e-3, abs=1e-9)
    assert lowest == pytest.approx(0.64, abs=1e-9)


def garbled(t, high, low):
    cases = {
        "empty": (t[:0], high[:0], low[:0]),
        "short rail": (t, high[:-1], low),
        "not a number": (t, np.where(t > 5e-9, np.nan, high), low),
        "time not rising": (np.where(t > 5e-9, 5e-9, t), high, low),
    }
    return cases


@pytest.mark.parametrize("case", ["empty", "short rail", "not a number", "time not rising"])
def test_die_supply_refuses_missing_or_garbled_waveforms(case):
    print(f"lane supply: {case} waveform")
    t = np.arange(0, 10e-9, 1e-12)
    high, low = rails(t, 10e-3, 5e-3)
    with pytest.raises(lane.LaneError):
        lane.die_supply(*garbled(t, high, low)[case], 2e-9, 9e-9)


@pytest.mark.parametrize("start, end", [(2e-9, 12e-9), (-1e-9, 5e-9), (6e-9, 5e-9), (5e-9, 5.0005e-9)])
def test_die_supply_refuses_a_window_outside_the_waveforms(start, end):
    print(f"lane supply: window from {start * 1e9:g} to {end * 1e9:g} ns")
    t = np.arange(0, 10e-9, 1e-12)
    high, low = rails(t, 10e-3, 5e-3)
    with pytest.raises(lane.LaneError):
        lane.die_supply(t, high, low, start, end)


@pytest.mark.parametrize("text, network", [(None, True), ("1", True), ("1.0", True), ("0", False), ("0.0", False)])
def test_supply_switch_reads_the_variable(text, network):
    print(f"lane supply: supply_network={text}")
    corner = {} if text is None else {lane.SUPPLY_VARIABLE: text}
    assert lane.supply_switch(corner) is network


@pytest.mark.parametrize("text", ["2", "0.5", "yes", ""])
def test_supply_switch_refuses_other_values(text):
    print(f"lane supply: supply_network='{text}'")
    with pytest.raises(lane.LaneError, match="supply_network"):
        lane.supply_switch({lane.SUPPLY_VARIABLE: text})


# Deck

def test_supply_network_is_in_the_variant_alone():
    print("lane supply: decks with and without the package and grid")
    default = lane.lane_deck(CORNER, TAPS, 70)
    assert lane.lane_deck(dict(CORNER, die_supply="ideal"), TAPS, 70) == default
    behind = lane.lane_deck(dict(CORNER, die_supply="network"), TAPS, 70)
    for deck, count in [(default, 0), (behind, 1)]:
        names = [line.split()[0] for line in deck.splitlines() if line.strip()]
        assert [names.count(element) for element in NETWORK_ELEMENTS] == [count] * len(NETWORK_ELEMENTS)
        assert ("vdd_die" in deck, "vss_die" in deck) == (bool(count), bool(count))


def test_supply_network_values_and_nodes():
    print("lane supply: package, grid and decoupling between the board and the die")
    lines = lane.lane_deck(dict(CORNER, die_supply="network"), TAPS, 70).splitlines()
    elements = {line.split()[0]: line.split()[1:] for line in lines if line.split()[:1] and
                line.split()[0] in NETWORK_ELEMENTS}
    assert elements == {
        "Rpackage_vdd": ["vdd", "vdd_package", "0.02"],
        "Lpackage_vdd": ["vdd_package", "vdd_bump", "1e-10"],
        "Rgrid_vdd": ["vdd_bump", "vdd_die", "0.5"],
        "Rpackage_vss": ["0", "vss_package", "0.02"],
        "Lpackage_vss": ["vss_package", "vss_bump", "1e-10"],
        "Rgrid_vss": ["vss_bump", "vss_die", "0.5"],
        "Cdecap": ["vdd_die", "decap", "2e-11"],
        "Rdecap": ["decap", "vss_die", "0.1"],
    }
    assert "Vdd vdd 0 {vdd}" in lines and "Vrx vrx 0 {vdd}" in lines and "Vlogic vddl 0 {vdd}" in lines


def test_variant_moves_the_slice_and_its_codes_onto_the_die():
    print("lane supply: rails, static codes and IREF on the die, clock, word and receiver on the board")
    default = lane.lane_deck(CORNER, TAPS, 70).splitlines()
    behind = lane.lane_deck(dict(CORNER, die_supply="network"), TAPS, 70).splitlines()
    dut = [line for line in behind if line.startswith("Xdut ")]
    assert len(dut) == 1 and dut[0].split()[-3:] == ["vdd_die", "vss_die", "bastap"]
    statics = [line for line in behind if line.split()[:1] and line.split()[0][:1] in "VC"
               and line.split()[1] in {"dcc_up", "swap"} | {f"trim{bit}" for bit in range(7)}
               | {f"{tap}code{bit}" for tap, width in lane.TAP_BITS.items() for bit in range(width)}]
    assert len(statics) == 7 + 1 + 12 + 1 and all(line.split()[2] == "vss_die" for line in statics)
    assert "Iref vdd_die iref 50u" in behind and "Iref vdd iref 50u" in default
    for prefix in ("Bckp ckp_src 0 ", "Bckn ckn_src 0 ", "Xword wck ", "Crxp rxp 0 ", "Crxn rxn 0 ",
                   "Xchannel "):
        assert [line for line in behind if line.startswith(prefix)] == \
               [line for line in default if line.startswith(prefix)]
    assert [line for line in behind if line.startswith("Xword ")][0].split()[-4:-1] == ["vddl", "0", "word_source"]


def test_static_source_off_node_zero_is_refused():
    print("lane supply: a static source that is not referenced to node 0")
    with pytest.raises(lane.LaneError, match="node 0"):
        lane.die_connections(["VDD", "VSS"], ["vdd", "0"], ["Vtrim0 trim0 vddl 0"])


# Mode

def stand_in_run(high, low, probes_seen):
    def run_setting(corner, folder, taps, trim, stop, probes=(), writes=()):
        # Write the saved vectors, flat but for the die's rails
        probes_seen.update(corner=corner["die_supply"], probes=list(probes), taps=taps, trim=trim, stop=stop,
                           writes=list(writes))
        folder.mkdir(parents=True, exist_ok=True)
        t = np.arange(0, stop, 1e-12)
        columns = {name: np.zeros_like(t) for name in lane.SAVED + list(probes)}
        columns.update({name: wave(t) for name, wave in (("v(vdd_die)", high), ("v(vss_die)", low),
                                                        ("v(vdd)", high)) if name in columns})
        names = ["time"] + list(columns)
        rows = np.column_stack([t] + list(columns.values()))
        np.savetxt(folder / "lane.dat", rows, header=" ".join(names), comments="")
        return folder
    return run_setting


@pytest.mark.parametrize("setting, network", [("1", True), ("0", False)])
def test_supply_mode_runs_the_chosen_codes_and_prints_the_die_supply(monkeypatch, capsys, tmp_path, setting,
                                                                     network):
    print(f"lane supply: --supply-network with supply_network={setting}")
    seen = {}

    def run_model(corner, folder, settings):
        seen["model_settings"] = settings
        return {"figures": {"eye_height_mv": 88.0, "trim_code": 70, "channel_length": 1.0, "pulse_record_ui": 139},
                "chosen": dict(TAPS), "eye_mv": []}

    def evaluate(corner, folder, settings, schedule):
        seen["windows"] = schedule.windows
        return [({"errors": 0, "bits": 128, "eye_height_mv": 80.0, "eye_width_ui": 0.85,
                  "window_ns": schedule.windows[0] * 1e9}, [])]

    # The die's rails swing 6 and 2 mV in opposite phase, the board's supply alone 6 mV
    high = lambda t: 0.66 + 6e-3 * np.sin(2 * np.pi * 1.3e9 * t)
    low = lambda t: -2e-3 * np.sin(2 * np.pi * 1.3e9 * t)
    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "run_setting", stand_in_run(high, low, seen))
    monkeypatch.setattr(lane, "evaluate", evaluate)
    monkeypatch.setattr(lane, "launch_ps", lambda process: 552)
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
                        "SIGNOFF_SUPPLY_NETWORK": setting}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--supply-network"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)

    assert seen["model_settings"] == [] and seen["taps"] == TAPS and seen["trim"] == 70
    # One setting alone: its window starts a record of 139 UI after the latest first arrival, with no write
    assert seen["writes"] == []
    assert seen["windows"] == (pytest.approx(lane.ceil_ui(lane.FIRST_ARRIVAL_S + 139 * lane.UI)),)
    assert seen["stop"] == pytest.approx(seen["windows"][0] + lane.COMPARED_BITS * lane.UI + lane.TAIL_S)
    assert seen["corner"] == ("network" if network else "ideal")
    assert seen["probes"] == (lane.DIE_PROBES if network else lane.BOARD_PROBES)
    assert float(figures["die_supply_ripple_mv"]) == pytest.approx(16.0 if network else 12.0, rel=1e-3)
    assert float(figures["die_supply_lowest_mv"]) == pytest.approx(652.0 if network else 654.0, abs=0.01)
    assert float(figures["die_ground_bounce_mv"]) == pytest.approx(4.0 if network else 0.0, rel=1e-3)
    assert figures["supply_network"] == str(int(network))
    assert figures["errors"] == "0" and figures["eye_height_mv"] == "80"
    assert (figures["pre_code"], figures["main_code"], figures["post_code"]) == ("2", "21", "9")
    assert figures["trim_code"] == "70" and figures["model_eye_mv"] == "88"


def test_supply_mode_refuses_a_bad_switch_before_the_model_runs(monkeypatch, capsys, tmp_path):
    print("lane supply: supply_network=2")
    monkeypatch.setattr(lane, "model_module", lambda: pytest.fail("the model ran"))
    monkeypatch.setattr(lane, "launch_ps", lambda process: 552)
    for name, value in {"SIGNOFF_HEADER": __file__, "SIGNOFF_NETLIST": __file__, "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665",
                        "SIGNOFF_SUPPLY_NETWORK": "2"}.items():
        monkeypatch.setenv(name, value)
    assert lane.main(["--supply-network"]) == 1
    assert "supply_network" in capsys.readouterr().err


def test_supply_mode_with_a_missing_die_rail_fails(monkeypatch, tmp_path):
    print("lane supply: lane.dat without v(vss_die)")
    seen = {}

    def run_model(corner, folder, settings):
        return {"figures": {"eye_height_mv": 88.0, "trim_code": 70, "channel_length": 1.0, "pulse_record_ui": 139},
                "chosen": dict(TAPS), "eye_mv": []}

    def run_setting(corner, folder, taps, trim, stop, probes=(), writes=()):
        return stand_in_run(lambda t: 0.66 + 0 * t, lambda t: 0 * t, seen)(corner, folder, taps, trim, stop,
                                                                           probes[:1])

    def evaluate(corner, folder, settings, schedule):
        return [({"errors": 0, "bits": 128, "eye_height_mv": 80.0, "eye_width_ui": 0.85,
                  "window_ns": schedule.windows[0] * 1e9}, [])]

    monkeypatch.setattr(lane, "model_module", lambda: types.SimpleNamespace(run_model=run_model))
    monkeypatch.setattr(lane, "run_setting", run_setting)
    monkeypatch.setattr(lane, "evaluate", evaluate)
    monkeypatch.setattr(lane, "launch_ps", lambda process: 552)
    corner = dict(CORNER, dir=tmp_path, channel_length=1.0)
    with pytest.raises(ValueError, match="v\\(vss_die\\)"):
        lane.run_supply_network(corner)
