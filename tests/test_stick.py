from types import SimpleNamespace

import pytest

from birail.layout import stick

DEVICES = {
    "MN": SimpleNamespace(strip="n", gate="A", drain="Y", source="VGND"),
    "MP": SimpleNamespace(strip="p", gate="A", drain="Y", source="VPWR"),
}


def strips(n, p):
    return {"n": stick.parse(n, DEVICES, "n"), "p": stick.parse(p, DEVICES, "p")}


def tokens(lanes):
    return [lane.token for lane in lanes]


def test_fold_in_place():
    found, mapping = stick.expand(strips("VGND MN Y", ". . ."),
                                  lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5])
    assert tokens(found["n"]) == ["VGND", "MN", "Y", "MN", "VGND", "MN", "Y"]
    assert tokens(found["p"]) == ["."] * 7
    assert mapping == {0: 0, 1: 1, 2: 6}


def test_fold_beside_a_contact_at_a_run_end():
    # the p diffusion ends at lane 1, so the lanes added after it hold none
    found, _ = stick.expand(strips("VGND MN Y", ". Y ."),
                            lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5])
    assert tokens(found["p"]) == [".", "Y", ".", ".", ".", ".", "."]
    assert stick.check(found["p"], DEVICES, "p", 3) == []


def test_fold_under_a_continuing_run():
    found, _ = stick.expand(strips("VGND MN Y", "Y _ Y"),
                            lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5])
    assert tokens(found["p"]) == ["Y", "_", "_", "_", "_", "_", "Y"]


def test_even_fold_refused():
    with pytest.raises(stick.StickError, match="MN needs 2 fingers"):
        stick.expand(strips("VGND MN Y", ". . ."), lambda name: [0.5, 0.5])


def test_break_under_three_lanes():
    found = strips("VGND MN Y . Y MN VGND", ". . . . . . .")["n"]
    assert any("break" in fault for fault in stick.check(found, DEVICES, "n", 3))
    found = strips("VGND MN Y . . Y MN VGND", ". . . . . . . .")["n"]
    assert stick.check(found, DEVICES, "n", 3) == []
