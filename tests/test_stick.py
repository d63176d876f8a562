from types import SimpleNamespace

import pytest

from birail.layout import stick

DEVICES = {
    "MN": SimpleNamespace(strip="n", gate="A", drain="Y", source="VGND"),
    "MP": SimpleNamespace(strip="p", gate="A", drain="Y", source="VPWR"),
    "MPb": SimpleNamespace(strip="p", gate="B", drain="Y", source="VPWR"),
}


def strips(n, p):
    return {"n": stick.parse(n, DEVICES, "n"), "p": stick.parse(p, DEVICES, "p")}


def tokens(lanes):
    return [lane.token for lane in lanes]


def test_fold_in_place():
    found, mapping = stick.expand(strips("VGND MN Y", ". . ."),
                                  lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5], DEVICES)
    assert tokens(found["n"]) == ["VGND", "MN", "Y", "MN", "VGND", "MN", "Y"]
    assert tokens(found["p"]) == ["."] * 7
    assert mapping == {0: 0, 1: 1, 2: 6}


def test_fold_beside_a_contact_at_a_run_end():
    # the p diffusion ends at lane 1, so the lanes added after it hold none
    found, _ = stick.expand(strips("VGND MN Y", ". Y ."),
                            lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5], DEVICES)
    assert tokens(found["p"]) == [".", "Y", ".", ".", ".", ".", "."]
    assert stick.check(found["p"], DEVICES, "p", 3) == []


def test_fold_under_a_continuing_run():
    found, _ = stick.expand(strips("VGND MN Y", "Y _ Y"),
                            lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5], DEVICES)
    assert tokens(found["p"]) == ["Y", "_", "_", "_", "_", "_", "Y"]


def test_even_fold_between_one_net():
    # the contact between the two fingers takes the other terminal
    found, mapping = stick.expand(strips("Y MN Y", ". . ."), lambda name: [0.5, 0.5], DEVICES)
    assert tokens(found["n"]) == ["Y", "MN", "VGND", "MN", "Y"]
    assert mapping == {0: 0, 1: 1, 2: 4}
    assert stick.check(found["n"], DEVICES, "n", 3) == []


def test_even_fold_at_two_placements():
    found, _ = stick.expand(strips("VGND MN VGND MN VGND", ". . . . ."), lambda name: [0.5] * 4, DEVICES)
    assert tokens(found["n"]) == ["VGND", "MN", "Y", "MN", "VGND", "MN", "Y", "MN", "VGND"]
    assert stick.check(found["n"], DEVICES, "n", 3) == []


def test_break_under_three_lanes():
    found = strips("VGND MN Y . Y MN VGND", ". . . . . . .")["n"]
    assert any("break" in fault for fault in stick.check(found, DEVICES, "n", 3))
    found = strips("VGND MN Y . . Y MN VGND", ". . . . . . . .")["n"]
    assert stick.check(found, DEVICES, "n", 3) == []


def test_break_under_four_lanes():
    found = strips("VGND MN Y . . Y MN VGND", ". . . . . . . .")["n"]
    assert any("under 4 lanes" in fault for fault in stick.check(found, DEVICES, "n", 4))
    found = strips("VGND MN Y . . . Y MN VGND", ". . . . . . . . .")["n"]
    assert stick.check(found, DEVICES, "n", 4) == []


@pytest.mark.parametrize("left, right, between", [
    (0.84, 0.835, 0.835),
    (0.835, 0.84, 0.835),
    (0.84, 0.84, 0.84),
])
def test_contact_between_gates_takes_narrower_finger(left, right, between):
    lanes = stick.parse("VGND MN Y MN VGND", DEVICES, "n")
    lanes[1].finger, lanes[3].finger = left, right
    stick.heights(lanes)
    assert [lane.height for lane in lanes] == [left, left, between, right, right]


def test_diffusion_joins_two_nets():
    assert any("joins Y and VGND" in fault
               for fault in stick.check(strips("Y _ VGND", ". . .")["n"], DEVICES, "n", 3))
    assert stick.check(strips("Y _ Y", ". . .")["n"], DEVICES, "n", 3) == []


@pytest.mark.parametrize("text", ["VGND MN", "MN Y", "Y _", "_ Y"])
def test_run_ends_off_a_contact(text):
    found = stick.parse(text, DEVICES, "n")
    assert any("must start and end on a contact" in fault
               for fault in stick.check(found, DEVICES, "n", 3))


def test_run_ends_on_contacts():
    found = stick.parse("VGND MN Y _ Y", DEVICES, "n")
    assert stick.check(found, DEVICES, "n", 3) == []


def test_gates_touch():
    found = stick.parse("VGND MN MN Y", DEVICES, "n")
    assert any("touch" in fault for fault in stick.check(found, DEVICES, "n", 3))
    found = stick.parse("VGND MN Y MN VGND", DEVICES, "n")
    assert stick.check(found, DEVICES, "n", 3) == []


def test_shared_poly_folds_alike():
    both = strips("VGND MN Y", "VPWR MP Y")
    with pytest.raises(stick.StickError, match="MN and MP share a lane but fold differently"):
        stick.expand(both, lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5], DEVICES)
    found, _ = stick.expand(strips("VGND MN Y", "VPWR MP Y"), lambda name: [0.5, 0.5, 0.5], DEVICES)
    assert tokens(found["n"]) == ["VGND", "MN", "Y", "MN", "VGND", "MN", "Y"]
    assert tokens(found["p"]) == ["VPWR", "MP", "Y", "MP", "VPWR", "MP", "Y"]


def test_shared_lane_folds_alike():
    # gates of two nets on one lane
    with pytest.raises(stick.StickError, match="MN and MPb share a lane but fold differently"):
        stick.expand(strips("VGND MN Y", "VPWR MPb Y"),
                     lambda name: [0.5, 0.5, 0.5] if name == "MN" else [0.5], DEVICES)
    found, _ = stick.expand(strips("VGND MN Y", "VPWR MPb Y"), lambda name: [0.5, 0.5, 0.5], DEVICES)
    assert tokens(found["n"]) == ["VGND", "MN", "Y", "MN", "VGND", "MN", "Y"]
    assert tokens(found["p"]) == ["VPWR", "MPb", "Y", "MPb", "VPWR", "MPb", "Y"]


@pytest.mark.parametrize("n, filled", [
    ("Y _ Y", ["Y", "_", "_", "_", "_", "_", "Y"]),
    (". . .", ["."] * 7),
], ids=["spacers", "empty"])
def test_fold_in_the_p_strip(n, filled):
    found, mapping = stick.expand(strips(n, "VPWR MP Y"),
                                  lambda name: [0.5, 0.5, 0.5] if name == "MP" else [0.5], DEVICES)
    assert tokens(found["p"]) == ["VPWR", "MP", "Y", "MP", "VPWR", "MP", "Y"]
    assert tokens(found["n"]) == filled
    assert mapping == {0: 0, 1: 1, 2: 6}


def test_single_p_finger_stays():
    found, mapping = stick.expand(strips("Y _ Y", "VPWR MP Y"), lambda name: [0.5], DEVICES)
    assert tokens(found["p"]) == ["VPWR", "MP", "Y"]
    assert mapping == {0: 0, 1: 1, 2: 2}
