import pytest

from birail import cell, lef, row, rules
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
COMMITTED = sorted((ROOT / "lef").glob("birail__*.lef"))


def judged(path):
    masters = lef.read([path])
    return lef.faults(masters, [description for description in cell.library() if description.name in masters], rules.table())


# COMMITTED LEF THROUGH OPENROAD

def test_committed_lefs_read_clean():
    masters = lef.read(COMMITTED)
    library = cell.library()
    assert {description.name for description in library} == set(masters)
    assert lef.faults(masters, library, rules.table()) == []
    assert masters["birail__and2_1"].kind == "CORE"
    assert masters["birail__tap_1"].kind == "CORE_WELLTAP"
    assert {masters[f"birail__fill_{sites}"].kind for sites in (1, 2, 4)} == {"CORE_SPACER"}
    assert {master.symmetry for master in masters.values()} == {("X", "Y")}


def test_tap_supply_ports_keep_their_metal():
    tap = lef.read([ROOT / "lef" / "birail__tap_1.lef"])["birail__tap_1"]
    for port in ("VPWR", "VGND"):
        assert {box[0] for box in tap.pins[port].boxes} == {"li1", "met1"}


def test_symmetry_y_alone_is_refused():
    assert judged(CASES / "lef_and2_symmetry_y.lef") == ["birail__and2_1: symmetry Y, not X Y"]


def test_filler_must_be_a_spacer():
    assert judged(CASES / "lef_fill_core.lef") == ["birail__fill_1: class CORE, not CORE_SPACER"]


def test_well_shape_in_a_supply_port_fails_the_read():
    with pytest.raises(lef.LefError, match="ODB-0176"):
        lef.read([CASES / "lef_tap_well_port.lef"])


def test_garbled_lef_fails_the_read():
    with pytest.raises(lef.LefError, match="LEFPARS"):
        lef.read([CASES / "lef_garbled.lef"])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(lef.LefError, match="LEF missing"):
        lef.read([tmp_path / "birail__none_1.lef"])


def test_missing_technology_lef_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(lef.LefError, match="technology LEF missing"):
        lef.read(COMMITTED)
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(lef.LefError, match="FLOW_HOME is not set"):
        lef.read(COMMITTED)


# OPENROAD OUTPUT

GOOD = """\
[INFO ODB-0227] LEF file: birail__fill_1.lef, created 1 library cells
birail dbu 1000
birail master birail__fill_1 CORE_SPACER 1 1 0 480 3330 birail_site
birail pin birail__fill_1 VGND GROUND INOUT
birail box birail__fill_1 VGND met1 0 -240 480 240
birail done
"""


def test_output_reads():
    master = lef.parse(GOOD)["birail__fill_1"]
    assert (master.kind, master.symmetry, master.width, master.site) == ("CORE_SPACER", ("X", "Y"), 0.48, row.SITE)
    assert master.pins["VGND"].boxes == [("met1", 0.0, -0.24, 0.48, 0.24)]


@pytest.mark.parametrize("text, returncode, complaint", [
    (GOOD.replace("birail done\n", ""), 0, "stopped before"),
    (GOOD, 1, "exited 1"),
    (GOOD + "[WARNING ODB-0176] error: undefined layer (nwell) referenced\n", 0, "ODB-0176"),
    (GOOD.replace("birail box birail__fill_1 VGND met1 0 -240 480 240", "birail box birail__fill_1 VGND met1 0 -240"), 0, "unread"),
    (GOOD + "Segmentation fault\n", 0, "unread"),
    (GOOD.replace("birail dbu 1000\n", ""), 0, "unread"),
])
def test_bad_output_fails(text, returncode, complaint):
    with pytest.raises(lef.LefError, match=complaint):
        lef.parse(text, returncode)


# ACCESS POINTS
# The crossing at x = 0.72 um on track 4 has a router's met1 landing of
# 0.575 to 0.865 um by 1.55 to 1.78 um.

def master(pin_boxes, other_metal=()):
    cell_master = lef.Master("case", "CORE", ("X", "Y"), 1.92, row.HEIGHT, row.SITE)
    cell_master.pins["A"] = lef.Pin("SIGNAL", "INPUT", [("li1", *box) for box in pin_boxes])
    cell_master.obstructions = [("met1", *box) for box in other_metal]
    return cell_master


def test_pin_over_one_crossing():
    points = lef.access_points(master([(0.635, 1.5, 0.805, 1.83)]), "A", rules.table())
    assert points == [(0.72, 4)]


def test_pin_over_two_tracks():
    points = lef.access_points(master([(0.635, 1.5, 0.805, 2.12)]), "A", rules.table())
    assert points == [(0.72, 4), (0.72, 5)]


def test_pin_edge_must_cover_the_via():
    # track 5 lies at 2.035 um, so its mcon reaches 2.12 um
    points = lef.access_points(master([(0.635, 1.5, 0.805, 2.115)]), "A", rules.table())
    assert points == [(0.72, 4)]


def test_other_metal_at_the_spacing_leaves_the_crossing():
    points = lef.access_points(master([(0.635, 1.5, 0.805, 1.83)], [(0.0, 1.2, 1.92, 1.41)]), "A", rules.table())
    assert points == [(0.72, 4)]


def test_other_metal_under_the_spacing_takes_the_crossing():
    points = lef.access_points(master([(0.635, 1.5, 0.805, 1.83)], [(0.0, 1.2, 1.92, 1.415)]), "A", rules.table())
    assert points == []


def test_one_access_point_is_refused():
    assert judged(CASES / "lef_and2_one_access.lef") == ["birail__and2_1: pin A has 1 access point(s)"]
