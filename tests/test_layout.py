import pytest

from birail import cell, row, rules
from birail.layout import LayoutError, draw
from birail.layout.draw import Dims, _pads_clash
from birail.layout.geometry import UNIT
from conftest import ROOT, rules_with

INVERTER = ROOT / "tests" / "cases" / "layout_inverter.toml"
TEXTBOOK = ROOT / "tests" / "cases" / "layout_and2_textbook.toml"


def and2(**layout):
    """The first AND2 drawing (textbook network), kept as a known stick order."""
    description = cell.read(TEXTBOOK)
    description.layout = {**description.layout, **layout}
    return description


def inverter(**layout):
    description = cell.read(INVERTER)
    description.layout = {**description.layout, **layout}
    return description


def route_areas(layout):
    areas = []
    for shape in layout.shapes:
        if shape.layer == "metal1" and shape.net not in ("VGND", "VPWR"):
            x0, y0, x1, y1 = shape.um()
            areas.append((x1 - x0) * (y1 - y0))
    return areas


def gate_lanes(layout, device):
    return [lane.device for lane in layout.lanes["n"] + layout.lanes["p"]].count(device)


def test_finger_count():
    table = rules.table()
    assert gate_lanes(draw(and2(), table, {"MNa": 0.84}), "MNa") == 1
    assert gate_lanes(draw(and2(), table, {"MNa": 1.26}), "MNa") == 3
    assert gate_lanes(draw(and2(), table, {"MNa": 1.70}), "MNa") == 3
    # the footer is placed twice, so 1.68 um is two 0.84 um fingers
    assert gate_lanes(draw(and2(), table), "MNfoot") == 2


def test_even_fingers_refused():
    # 0.85 to 1.25 um at one placement folds only into two fingers
    with pytest.raises(LayoutError, match="MNa needs 2 fingers"):
        draw(and2(), rules.table(), {"MNa": 0.85})
    with pytest.raises(LayoutError, match="MNa needs 2 fingers"):
        draw(and2(), rules.table(), {"MNa": 1.25})


def test_finger_under_floor_refused():
    with pytest.raises(LayoutError, match="under the 0.42 um model floor"):
        draw(and2(), rules.table(), {"MNa": 0.41})


def test_and2_size_and_pins():
    layout = draw(and2(), rules.table())
    assert layout.width == 11.04
    assert round(layout.width / row.SITE_WIDTH, 6) == 23
    assert set(layout.pins) == {"A", "A_N", "B", "B_N", "CLK", "Y", "Y_N"}
    for port, spots in layout.pins.items():
        assert len(spots) >= 2, port
        for lane, track in spots:
            assert row.on_grid(row.lane_x(lane)) and track in row.FREE_TRACKS


def test_diffusion_keeps_edge_clearance():
    layout = draw(and2(), rules.table())
    for shape in layout.shapes:
        if shape.layer in ("ndiff", "pdiff"):
            x0, y0, x1, y1 = shape.um()
            assert x0 >= row.EDGE_CLEARANCE - 1e-9 and x1 <= layout.width - row.EDGE_CLEARANCE + 1e-9
            assert y0 >= row.EDGE_CLEARANCE - 1e-9 and y1 <= row.HEIGHT - row.EDGE_CLEARANCE + 1e-9


def test_wrong_terminals_refused():
    description = and2()
    description.layout = dict(description.layout)
    tokens = description.layout["n"].split()
    at = tokens.index("MNa")
    tokens[at - 1] = "eq"
    description.layout["n"] = " ".join(tokens)
    with pytest.raises(LayoutError, match="MNa"):
        draw(description, rules.table())


def test_tap_and_fill():
    table = rules.table()
    assert draw(cell.load("tap"), table).width == 0.96
    for sites in (1, 2, 4):
        assert draw(cell.load(f"fill{sites}"), table).width == sites * 0.48


# DIMS CLAUSES
# rule changes, row constants, and the word of the refusal, or None
DIMS_LIMITS = {
    "licon.11 at limit": ({"licon.11": 0.08}, {}, None),
    "licon.11 past": ({"licon.11": 0.085}, {}, "licon.11"),
    "poly.1a as the row": ({"poly.1a": 0.155}, {"GATE_LENGTH": 0.155}, None),
    "poly.1a off the row": ({"poly.1a": 0.155}, {}, "poly.1a"),
    "gate length off poly.1a": ({}, {"GATE_LENGTH": 0.16}, "poly.1a"),
    "m1.2 at limit": ({"m1.2": 0.14}, {}, None),
    "m1.2 past": ({"m1.2": 0.145}, {}, "m1.2"),
    "ct.2 at limit": ({"ct.2": 0.2}, {}, None),
    "ct.2 past": ({"ct.2": 0.205}, {}, "ct.2"),
}


@pytest.mark.parametrize("changes, constants, word", DIMS_LIMITS.values(), ids=DIMS_LIMITS.keys())
def test_dims_limits(monkeypatch, changes, constants, word):
    for name, value in constants.items():
        monkeypatch.setattr(row, name, value)
    if word is None:
        Dims(rules_with(changes))
    else:
        with pytest.raises(LayoutError, match=word):
            Dims(rules_with(changes))


# NUMBERS FROM RULES

def test_break_lanes_from_difftap_3():
    assert Dims(rules_with({"difftap.3": 0.47})).break_lanes == 3
    assert Dims(rules_with({"difftap.3": 0.475})).break_lanes == 4
    draw(and2(), rules_with({"difftap.3": 0.47}))
    with pytest.raises(LayoutError, match="under 4 lanes"):
        draw(and2(), rules_with({"difftap.3": 0.475}))


def test_pad_reach_from_poly_4():
    assert Dims(rules_with({"poly.4": 0.22})).pad_reach == 1
    assert Dims(rules_with({"poly.4": 0.225})).pad_reach == 2


def test_bar_from_li_1(monkeypatch):
    monkeypatch.setattr(row, "LI_RAIL_WIDTH", 0.18)
    assert Dims(rules_with({"li.1": 0.17})).bar == 0.085
    assert Dims(rules_with({"li.1": 0.18})).bar == 0.09
    # half of 0.175 um is rounded up to the 5 nm grid
    assert Dims(rules_with({"li.1": 0.175})).bar == 0.09


def test_finger_strap_from_li_1(monkeypatch):
    # the two MNfoot fingers share one pad height, so a horizontal li1 strap joins them
    monkeypatch.setattr(row, "LI_RAIL_WIDTH", 0.18)
    layout = draw(and2(), rules_with({"li.1": 0.18}))
    bars = [shape for shape in layout.shapes if shape.layer == "locali" and shape.net == "CLK"]
    assert min(min(bar.x1 - bar.x0, bar.y1 - bar.y0) for bar in bars) == round(0.18 / UNIT)


def test_pad_li_from_li_6():
    assert Dims(rules_with({"li.6": 0.0561})).pad_li == 0.165
    assert Dims(rules_with({"li.6": 0.0578})).pad_li == 0.17
    # a value off the grid is rounded up
    assert Dims(rules_with({"li.6": 0.0562})).pad_li == 0.17
    draw(and2(), rules_with({"li.6": 0.06}))


def test_wire_from_m1_1():
    assert Dims(rules_with({"m1.1": 0.23})).wire[1] == pytest.approx(0.115)
    wide = rules_with({"m1.1": 0.24, "m1.2": 0.13})
    assert Dims(wide).wire[1] == pytest.approx(0.12)
    layout = draw(and2(), wide)
    assert {shape.y1 - shape.y0 for shape in layout.shapes
            if shape.layer == "metal1" and shape.net not in ("VGND", "VPWR")} == {round(0.24 / UNIT)}


def test_routes_keep_met1_area():
    assert min(route_areas(draw(and2(), rules.table()))) >= 0.083
    # the shortest routes grow to m1.6, and by no more than a grid step at each end
    layout = draw(and2(), rules_with({"m1.6": 0.5}))
    assert 0.5 - 1e-9 <= min(route_areas(layout)) < 0.5 + 2 * UNIT * 0.23
    assert all(len(spots) >= 2 for spots in layout.pins.values())


def test_pads_clash_from_poly_2():
    assert not _pads_clash(Dims(rules_with({"poly.2": 0.21})), 2, 0.0)
    assert _pads_clash(Dims(rules_with({"poly.2": 0.215})), 2, 0.0)
    dims = Dims(rules.table())
    assert _pads_clash(dims, 1, 0.0)
    assert not _pads_clash(dims, 1, 0.54)
    assert _pads_clash(dims, 1, 0.535)


def test_drawn_pads_clash():
    draw(and2(), rules_with({"poly.2": 0.21}))
    with pytest.raises(LayoutError, match="nearer than poly.2"):
        draw(and2(), rules_with({"poly.2": 0.215}))
    with pytest.raises(LayoutError, match="pads at lanes 2 and 3 are nearer than poly.2"):
        draw(inverter(n="Y _ MN VGND .", p=". Y _ MP VPWR"), rules.table())


# PADS AND DIFFUSION

def test_inverter_draws():
    layout = draw(inverter(), rules.table())
    assert layout.width == 1.92
    assert set(layout.pins) == {"A", "Y"}
    assert all(len(spots) >= 2 for spots in layout.pins.values())


@pytest.mark.parametrize("device, track", [("MN", 3), ("MP", 5)])
def test_pad_too_near_its_diffusion(device, track):
    # a 0.705 um finger leaves exactly licon.14 between the pad contact and its
    # diffusion; the spacers keep the pad's li1 clear of the source contact
    description = inverter(n="Y _ MN _ VGND", p="Y _ MP _ VPWR", pads={device: track})
    draw(description, rules.table(), {device: 0.705})
    with pytest.raises(LayoutError, match=f"pad of {device} too near its diffusion \\(licon.14\\)"):
        draw(description, rules.table(), {device: 0.71})


def test_pad_li_beside_a_contact():
    # with a 0.705 um finger the pad's li1 on track 3 ends 0.165 um above the
    # li1 of the two-contact source on the next lane, 0.07 um across, so the
    # two corners are 0.179 um apart
    description = inverter(pads={"MN": 3})
    draw(description, rules_with({"li.3": 0.175}), {"MN": 0.705})
    with pytest.raises(LayoutError, match="too near the li1 of the contact at lane 3 \\(li.3\\)"):
        draw(description, rules_with({"li.3": 0.18}), {"MN": 0.705})


def test_and2_pads_at_licon_14():
    # the p gates of AND2 sit 0.425 um from their track-4 pads, the row's own licon.14 limit
    draw(and2(), rules_with({"licon.14": 0.425}))
    with pytest.raises(LayoutError, match="licon.14"):
        draw(and2(), rules_with({"licon.14": 0.43}))


# a gate of one strip whose pad lies over the other strip, with that
# strip's diffusion one lane (refused) or two lanes (drawn) away
POLY_4 = {
    "n pad, p diffusion a lane away": ("Y _ MN VGND . . .", ". . . Y MP VPWR .", {"MN": 5}, "p"),
    "n pad, p diffusion two lanes away": ("Y _ MN VGND . . .", ". . . . Y MP VPWR", {"MN": 5}, None),
    "p pad, n diffusion a lane away": (". . . Y MN VGND .", "Y _ MP VPWR . . .", {"MP": 3}, "n"),
    "p pad, n diffusion two lanes away": (". . . . Y MN VGND", "Y _ MP VPWR . . .", {"MP": 3}, None),
}


@pytest.mark.parametrize("n, p, pads, strip", POLY_4.values(), ids=POLY_4.keys())
def test_pad_on_other_diffusion(n, p, pads, strip):
    description = inverter(n=n, p=p, pads=pads)
    if strip is None:
        draw(description, rules.table())
    else:
        with pytest.raises(LayoutError, match=f"pad at lane 2 lies on {strip} diffusion \\(poly.4\\)"):
            draw(description, rules.table())


def test_pad_reach_in_drawing():
    description = inverter(n="Y _ MN VGND . . .", p=". . . . Y MP VPWR", pads={"MN": 5})
    draw(description, rules_with({"poly.4": 0.22}))
    with pytest.raises(LayoutError, match="poly.4"):
        draw(description, rules_with({"poly.4": 0.225}))


def test_layout_without_n_strip():
    description = inverter()
    del description.layout["n"]
    with pytest.raises(LayoutError, match="layout has no n strip"):
        draw(description, rules.table())


def test_strips_of_unequal_length():
    with pytest.raises(LayoutError, match="the strips have 5 and 4 lanes"):
        draw(inverter(n="Y _ MN VGND ."), rules.table())


# PINS

def test_pin_left_with_one_access_point():
    routes = dict(and2().layout["route"])
    routes["n1"] = routes["n1"] + [{"track": 6, "lanes": [31, 41]}]
    with pytest.raises(LayoutError, match="pin A has 1 access point"):
        draw(and2(route=routes), rules.table())


def test_chosen_pin():
    assert draw(and2(pins={"CLK": [34, 7]}), rules.table()).pins["CLK"][0] == (34, 7)
    with pytest.raises(LayoutError, match="pin CLK at lane 34 and track 4 is no free crossing"):
        draw(and2(pins={"CLK": [34, 4]}), rules.table())
    with pytest.raises(LayoutError, match="pin CLK has nothing at lane 33"):
        draw(and2(pins={"CLK": [33, 6]}), rules.table())


def test_tap_width():
    description = cell.load("tap")
    assert draw(description, rules.table()).width == 0.96
    draw(description, rules_with({"licon.5a": 0.08}))
    with pytest.raises(LayoutError, match="too narrow"):
        draw(description, rules_with({"licon.5a": 0.085}))
    description.sites = 1
    with pytest.raises(LayoutError, match="too narrow"):
        draw(description, rules.table())


# JUMPERS
# In the textbook drawing lanes 6 and 7 are empty in both strips and lane 5
# holds st in the p strip.

def test_jumper_on_an_empty_lane():
    routes = dict(and2().layout["route"])
    routes["wt"] = [{"track": 2, "lanes": [6, 11, 29]}, {"track": 6, "lanes": [6, 6]}]
    layout = draw(and2(route=routes, jumpers={"wt": [6]}), rules.table())
    x = row.lane_x(6)
    bars = [shape.um() for shape in layout.shapes if shape.layer == "locali" and shape.net == "wt"
            and shape.um()[0] < x < shape.um()[2]]
    assert min(bar[1] for bar in bars) < row.track_y(2) < row.track_y(6) < max(bar[3] for bar in bars)


def test_jumper_off_an_empty_lane():
    routes = dict(and2().layout["route"])
    routes["wt"] = [{"track": 2, "lanes": [5, 11, 29]}]
    with pytest.raises(LayoutError, match="jumper of wt at lane 5 is not on an empty lane"):
        draw(and2(route=routes, jumpers={"wt": [5]}), rules.table())
    routes["wt"] = [{"track": 2, "lanes": [7, 11, 29]}]
    with pytest.raises(LayoutError, match="wt has nothing at lane 7"):
        draw(and2(route=routes), rules.table())
    draw(and2(route=routes, jumpers={"wt": [7]}), rules.table())
