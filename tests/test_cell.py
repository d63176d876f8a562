import re
import tomllib

import pytest

from birail import cell, row
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "and2_fragment.toml"
NAND2 = ROOT / "tests" / "cases" / "layout_nand2_shared.toml"


def case(**changes):
    data = tomllib.loads(CASE.read_text())
    for name, width in changes.items():
        for device in data["device"]:
            if device["name"] == name:
                device["seed"] = width
    return data


def placed(n, p="Y MP VPWR", **changes):
    data = case(**changes)
    data["layout"] = {"n": n, "p": p}
    return data


def test_library_reads():
    names = {description.name for description in cell.library()}
    assert {"birail__and2_1", "birail__tap_1", "birail__fill_1"} <= names


def test_finger_floor():
    with pytest.raises(cell.CellError, match="fingers of 0.41 um, under the 0.42 um model floor"):
        cell.parse(case(MN=0.41), "case")
    assert cell.parse(case(MN=0.42), "case").device("MN").width == 0.42


def test_finger_floor_after_folding():
    # two placements of 0.82 um share 0.41 um fingers
    data = case(MN=0.82)
    data["layout"] = {"n": "Y MN VGND MN Y", "p": "Y MP VPWR . ."}
    with pytest.raises(cell.CellError, match="0.41 um"):
        cell.parse(data, "case")


def test_fingers_at_strip_edge():
    # between drain and source the count is odd
    assert cell.fingers(0.84) == [0.84]
    assert cell.fingers(0.85) == [0.285, 0.285, 0.28]
    assert cell.fingers(1.25) == [0.42, 0.415, 0.415]
    assert cell.fingers(1.26) == [0.42, 0.42, 0.42]
    assert cell.fingers(1.7) == [0.57, 0.565, 0.565]
    assert cell.fingers(3.0) == [0.6] * 5
    assert cell.fingers(1.68, placements=2) == [0.84, 0.84]


def test_even_fingers():
    # between two contacts of one net the count is even
    assert cell.fingers(0.84, even=True) == [0.42, 0.42]
    assert cell.fingers(0.83, even=True) == [0.415, 0.415]
    assert cell.fingers(0.85, even=True) == [0.425, 0.425]
    assert cell.fingers(1.68, even=True) == [0.84, 0.84]
    assert cell.fingers(1.69, even=True) == [0.425, 0.425, 0.42, 0.42]
    assert cell.fingers(1.68, placements=2, even=True) == [0.42] * 4


def test_fingers_under_a_lower_maximum():
    assert cell.fingers(0.70, maximum=0.70) == [0.7]
    assert cell.fingers(0.71, maximum=0.70) == [0.24, 0.235, 0.235]
    assert cell.fingers(0.71, even=True, maximum=0.70) == [0.355, 0.355]


# FOLDING FROM THE STICK ORDER

def fold(n, **changes):
    description = cell.parse(placed(n, **changes), "case")
    device = description.device("MN")
    return description.fold(device), description.fingers(device)


def test_fold_parity_from_the_sides():
    assert fold("Y MN VGND") == ((1, False, row.FINGER_MAX), [0.42])
    assert fold("Y MN Y", MN=0.84) == ((1, True, row.FINGER_MAX), [0.42, 0.42])
    assert fold("Y MN Y MN Y", MN=1.68) == ((2, True, row.FINGER_MAX), [0.42] * 4)
    # spacers are no sides
    assert fold("Y _ MN _ Y", MN=0.84) == ((1, True, row.FINGER_MAX), [0.42, 0.42])


def test_even_placement_floor():
    assert fold("Y MN Y", MN=0.84)[1] == [0.42, 0.42]
    message = "device MN: 0.83 um in 2 fingers at 1 placement(s) between one net gives fingers of 0.415 um"
    with pytest.raises(cell.CellError, match=re.escape(message)):
        fold("Y MN Y", MN=0.83)


def test_two_even_placements_floor():
    assert fold("Y MN Y MN Y", MN=1.68)[1] == [0.42] * 4
    message = "1.67 um in 4 fingers at 2 placement(s) between one net gives fingers of 0.415 um"
    with pytest.raises(cell.CellError, match=re.escape(message)):
        fold("Y MN Y MN Y", MN=1.67)


def test_odd_placement_floor():
    # 0.85 um folds into two fingers between one net, three between drain and source
    assert fold("Y MN Y", MN=0.85)[1] == [0.425, 0.425]
    message = "device MN: 0.85 um in 3 fingers at 1 placement(s) between its drain and source " \
              "gives fingers of 0.28 um"
    with pytest.raises(cell.CellError, match=re.escape(message)):
        fold("Y MN VGND", MN=0.85)


def test_placed_both_ways_refused():
    with pytest.raises(cell.CellError, match="MN sits between one net at some placements and two at others"):
        fold("Y MN Y MN VGND", MN=1.68)


def test_shared_lane_fold():
    description = cell.read(NAND2)
    for name in ("MNa", "MNb", "MPa", "MPb"):
        assert description.fold(description.device(name)) == (1, False, row.SHARED_FINGER_MAX)
    assert description.fingers(description.device("MNa")) == [0.7]


def test_width_off_grid():
    with pytest.raises(cell.CellError, match="off the 0.01 um grid"):
        cell.parse(case(MP=0.845), "case")


def test_unequal_pair():
    data = case()
    data["device"].append(dict(data["device"][1], name="MN2", seed=0.5))
    data["pair"] = [{"true": "MN", "false": "MN2"}]
    with pytest.raises(cell.CellError, match="unequal widths"):
        cell.parse(data, "case")
    data["device"][-1]["seed"] = 0.42
    assert cell.parse(data, "case").pairs == [("MN", "MN2")]


def test_pair_of_unknown_device():
    data = case()
    data["pair"] = [{"true": "MN", "false": "MNX"}]
    with pytest.raises(cell.CellError, match="no device 'MNX'"):
        cell.parse(data, "case")


def test_stub_net():
    # a device whose source is used by nothing else: a stub, which is legal
    data = case()
    data["device"].append({"name": "MNs", "type": "nfet", "drain": "Y", "gate": "VPWR",
                           "source": "eq", "seed": 0.42})
    assert "eq" in cell.parse(data, "case").nets()


def test_garbled_file():
    with pytest.raises(cell.CellError, match="not a readable description"):
        cell.read(ROOT / "tests" / "cases" / "garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(cell.CellError, match="description missing"):
        cell.read(tmp_path / "none.toml")


def test_unknown_key():
    data = case()
    data["colour"] = "blue"
    with pytest.raises(cell.CellError, match="unknown keys"):
        cell.parse(data, "case")


def test_device_type():
    data = case()
    data["device"][0]["type"] = "pfet_hvt"
    with pytest.raises(cell.CellError, match="neither nfet nor pfet"):
        cell.parse(data, "case")


def test_input_on_diffusion():
    data = case()
    data["device"][0]["source"] = "A"
    with pytest.raises(cell.CellError, match="input A drives a diffusion"):
        cell.parse(data, "case")
