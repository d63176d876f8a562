import tomllib

import pytest

from birail import cell
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "and2_fragment.toml"


def case(**changes):
    data = tomllib.loads(CASE.read_text())
    for name, width in changes.items():
        for device in data["device"]:
            if device["name"] == name:
                device["seed"] = width
    return data


def test_library_reads():
    names = {description.name for description in cell.library()}
    assert {"birail__and2_1", "birail__tap_1", "birail__fill_1"} <= names


def test_finger_floor():
    with pytest.raises(cell.CellError, match="0.41 um under the 0.42 um model floor"):
        cell.parse(case(MN=0.41), "case")
    assert cell.parse(case(MN=0.42), "case").device("MN").width == 0.42


def test_finger_floor_after_folding():
    # two placements of 0.82 um share 0.41 um fingers
    data = case(MN=0.82)
    data["layout"] = {"n": "Y MN VGND MN Y", "p": "Y MP VPWR . ."}
    with pytest.raises(cell.CellError, match="0.41 um"):
        cell.parse(data, "case")


def test_fingers_at_strip_edge():
    assert cell.fingers(0.84) == [0.84]
    assert cell.fingers(0.85) == [0.425, 0.425]
    assert cell.fingers(1.25) == [0.625, 0.625]
    assert cell.fingers(1.26) == [0.42, 0.42, 0.42]
    assert cell.fingers(1.7) == [0.57, 0.565, 0.565]
    assert cell.fingers(3.0) == [0.6] * 5
    assert cell.fingers(1.68, placements=2) == [0.84, 0.84]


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
