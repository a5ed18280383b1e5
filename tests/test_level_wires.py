"""Wire loads read from the levels"""

import re

import pytest

from benches import level_wires, model_bench

CORNER = {"corner": "tt", "header": "header.spice", "netlist": "cells.spice"}


def deck_load(deck, element):
    match = re.search(rf"(?im)^{re.escape(element)}\s+\S+\s+\S+\s+\{{(.+)\}}\s*$", deck)
    assert match, f"the deck has no {element}"
    return match.group(1)


def level_load(level, element, wscale):
    return level_wires.farads(level_wires.level_wire(level, element), wscale)


def write_level(folder, text):
    (folder / "top.sp").write_text(text)
    return folder


@pytest.mark.parametrize("wscale", [1, 2])
def test_driver_deck_loads_what_the_top_loads(wscale):
    print(f"driver deck leads and tap lines against spice/bastap.sp at wscale {wscale}")
    deck = "\n".join(model_bench.driver_lines(CORNER, model_bench.REFERENCE, [], length=0))
    assert level_wires.farads(deck_load(deck, "Clead_p"), wscale) == pytest.approx(6e-15 * wscale)
    assert level_wires.farads(deck_load(deck, "Clead_p"), wscale) == pytest.approx(
        level_load("bastap.sp", "Clead_p", wscale))
    assert level_wires.farads(deck_load(deck, "Cmain_line"), wscale) == pytest.approx(
        level_load("bastap.sp", "Ctap_main", wscale))


@pytest.mark.parametrize("wscale", [1, 2])
def test_duty_deck_loads_what_the_levels_load(wscale):
    print(f"duty deck clock runs and lines against the levels at wscale {wscale}")
    deck = model_bench.duty_deck(CORNER)
    pins = {"Cload_c2": 2 * 2e-15, "Cload_c4": 4 * 2e-15, "Cload_c8": 8 * 2e-15, "Cload_wck": 16 * 2e-15 + 3e-15}
    runs = {"Cload_c2": [("serializer.sp", "Cc2_run")], "Cload_c4": [("serializer.sp", "Cc4_run")],
            "Cload_c8": [("serializer.sp", "Cc8_run")],
            "Cload_wck": [("serializer.sp", "Cwck_run"), ("bastap.sp", "Croute_wck")]}
    for element, parts in runs.items():
        wire = sum(level_load(level, name, wscale) for level, name in parts)
        assert level_wires.farads(deck_load(deck, element), wscale) == pytest.approx(pins[element] + wire)
    for element, name in (("Cspine_ck", "Cspine_ck"), ("Cline_e", "Cstream_e"), ("Cline_dy", "Creplica_dy")):
        assert level_wires.farads(deck_load(deck, element), wscale) == pytest.approx(
            level_load("bastap.sp", name, wscale))

    # Check the known lengths, 20 um of WCK run and 10 um of route at 0.2 fF/um
    assert level_wires.farads(deck_load(deck, "Cload_wck"), wscale) == pytest.approx(35e-15 + 6e-15 * wscale)


def test_stage_wires_come_from_ffe_delay():
    print("stage wires against spice/ffe_delay.sp")
    assert level_wires.farads(model_bench.STAGE_CKD, 2) == pytest.approx(6.4e-15)
    assert level_wires.farads(model_bench.LATCH_WIRE, 1) == pytest.approx(0.8e-15)


def test_parameters_are_written_out(tmp_path):
    print("a level's parameter is written out in the load")
    folder = write_level(tmp_path, ".param route = {25*0.2f}\n.subckt top A VSS\nCroute A VSS {route*wscale}\n.ends\n")
    expression = level_wires.level_wire("top.sp", "Croute", folder)
    assert expression == "(25*0.2f)*wscale"
    assert level_wires.farads(expression, 2) == pytest.approx(10e-15)


@pytest.mark.parametrize("expression, farads", [("3.2f*wscale", 6.4e-15), ("16*2f + 3f + 1e-15*wscale", 37e-15),
                                                ("(10*0.2f)*wscale/4", 1e-15), ("2p - 1.5p", 0.5e-12)])
def test_known_loads(expression, farads):
    print(f"{expression} at wscale 2")
    assert level_wires.farads(expression, 2) == pytest.approx(farads)


@pytest.mark.parametrize("text, message", [
    (".subckt top A VSS\nCother A VSS {2f*wscale}\n.ends\n", "no capacitor"),
    (".subckt top A VSS\nCroute A VSS 2f\n.ends\n", "no braced value"),
    (".subckt top A VSS\nCroute A VSS {route*wscale}\n.ends\n", "does not set"),
    (".param route = 5f\n.subckt top A VSS\nCroute A VSS {route*wscale}\n.ends\n", "unreadable parameter"),
    (".subckt top A VSS\nCroute A VSS {30*0.2f*}\n.ends\n", "unreadable load"),
    (".subckt top A VSS\nCroute A VSS {30*0.2f*cwire}\n.ends\n", "does not set"),
    (".param route = {length*0.2f}\n.param length = {5}\n.subckt top A VSS\nCroute A VSS {route*wscale}\n.ends\n",
     "another parameter"),
    (".subckt top A VSS\nCroute A VSS {-2f*wscale}\n.ends\n", "not a positive load"),
])
def test_missing_or_garbled_loads_fail(tmp_path, text, message):
    print(f"a level that gives {message} is refused")
    folder = write_level(tmp_path, text)
    with pytest.raises(level_wires.LevelError, match=message):
        level_wires.level_wire("top.sp", "Croute", folder)


def test_missing_level_fails(tmp_path):
    print("a level that is not there is refused")
    with pytest.raises(level_wires.LevelError, match="no level"):
        level_wires.level_wire("top.sp", "Croute", tmp_path)
