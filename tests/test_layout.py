import re

import pytest

from birail import cell, row, rules
from birail.layout import LayoutError, draw
from birail.layout.dims import Dims
from birail.layout import pads
from birail.layout.pads import pads_clash
from birail.layout.geometry import UNIT
from conftest import ROOT, rules_with

INVERTER = ROOT / "tests" / "cases" / "layout_inverter.toml"
TEXTBOOK = ROOT / "tests" / "cases" / "layout_and2_textbook.toml"
NAND2 = ROOT / "tests" / "cases" / "layout_nand2_shared.toml"


def and2(**layout):
    """The first AND2 drawing (textbook network), kept as a known stick order."""
    description = cell.read(TEXTBOOK)
    description.layout = {**description.layout, **layout}
    return description


def inverter(**layout):
    description = cell.read(INVERTER)
    description.layout = {**description.layout, **layout}
    return description


def nand2(**layout):
    """Two lanes, each with an n gate and a p gate of different nets."""
    description = cell.read(NAND2)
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


def tokens(layout, strip):
    return [lane.token for lane in layout.lanes[strip]]


def shapes_at(layout, layer, lane):
    x = row.lane_x(lane)
    return [shape for shape in layout.shapes if shape.layer == layer and shape.um()[0] < x < shape.um()[2]]


def li_bars(layout, net, lane):
    """li1 of one net at one lane, without the rail strips."""
    return [shape for shape in shapes_at(layout, "locali", lane) if shape.net == net and shape.x0 > 0]


def refused(message):
    return pytest.raises(LayoutError, match=re.escape(message))


def test_finger_count():
    table = rules.table()
    assert gate_lanes(draw(and2(), table, {"MNa": 0.84}), "MNa") == 1
    assert gate_lanes(draw(and2(), table, {"MNa": 1.26}), "MNa") == 3
    assert gate_lanes(draw(and2(), table, {"MNa": 1.70}), "MNa") == 3
    # the footer is placed twice, so 1.68 um is two 0.84 um fingers
    assert gate_lanes(draw(and2(), table), "MNfoot") == 2


def test_odd_fold_under_floor_refused():
    # 0.85 to 1.25 um at one placement between drain and source folds into
    # three fingers, which the floor refuses
    with refused("MNa: 0.85 um in 3 fingers at 1 placement(s) between its drain and source "
                 "gives fingers of 0.28 um"):
        draw(and2(), rules.table(), {"MNa": 0.85})
    with refused("MNa: 1.25 um in 3 fingers at 1 placement(s) between its drain and source "
                 "gives fingers of 0.415 um"):
        draw(and2(), rules.table(), {"MNa": 1.25})


# EVEN FOLDING
# A placement between two contacts of one net folds into an even count of
# fingers; the contacts between them alternate its other terminal and the net.

ONE_EVEN = {"n": ". Y MN Y . . .", "p": ". . . . Y MP VPWR"}
TWO_EVEN = {"n": ". Y MN Y MN Y . . .", "p": ". . . . . . Y MP VPWR"}


def test_even_fold_at_the_floor():
    layout = draw(inverter(**ONE_EVEN), rules.table(), {"MN": 0.84})
    assert tokens(layout, "n") == [".", "Y", "MN", "VGND", "MN", "Y", ".", ".", "."]
    assert [lane.finger for lane in layout.lanes["n"] if lane.kind == "gate"] == [0.42, 0.42]
    # the source between the fingers is tied to its rail
    assert [bar.um()[1] for bar in li_bars(layout, "VGND", 3)] == [0.0]
    with refused("MN: 0.83 um in 2 fingers at 1 placement(s) between one net gives fingers of 0.415 um"):
        draw(inverter(**ONE_EVEN), rules.table(), {"MN": 0.83})


def test_even_fold_at_two_placements():
    layout = draw(inverter(**TWO_EVEN), rules.table(), {"MN": 1.68})
    assert tokens(layout, "n")[:10] == [".", "Y", "MN", "VGND", "MN", "Y", "MN", "VGND", "MN", "Y"]
    assert gate_lanes(layout, "MN") == 4
    with refused("MN: 1.67 um in 4 fingers at 2 placement(s) between one net gives fingers of 0.415 um"):
        draw(inverter(**TWO_EVEN), rules.table(), {"MN": 1.67})


def test_placed_both_ways_refused():
    with refused("MN sits between one net at some placements and two at others"):
        draw(inverter(n=". Y MN Y MN VGND . . .", p=". . . . . . Y MP VPWR"), rules.table())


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
    assert not pads_clash(Dims(rules_with({"poly.2": 0.21})), 2, 0.0)
    assert pads_clash(Dims(rules_with({"poly.2": 0.215})), 2, 0.0)
    dims = Dims(rules.table())
    assert pads_clash(dims, 1, 0.0)
    assert not pads_clash(dims, 1, 0.54)
    assert pads_clash(dims, 1, 0.535)


def test_drawn_pads_clash():
    draw(and2(), rules_with({"poly.2": 0.21}))
    with pytest.raises(LayoutError, match="nearer than poly.2"):
        draw(and2(), rules_with({"poly.2": 0.215}))
    with pytest.raises(LayoutError, match="pads at lanes 3 and 4 are nearer than poly.2"):
        draw(inverter(n=". Y _ MN VGND .", p=". . Y _ MP VPWR"), rules.table())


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
    description = inverter(n=". Y _ MN _ VGND", p=". Y _ MP _ VPWR", pads={device: track})
    draw(description, rules.table(), {device: 0.705})
    with pytest.raises(LayoutError, match=f"pad of {device} too near its diffusion \\(licon.14\\)"):
        draw(description, rules.table(), {device: 0.71})


def test_pad_li_beside_a_contact():
    # with a 0.705 um finger the pad's li1 on track 3 ends 0.165 um above the
    # li1 of the two-contact source on the next lane, 0.07 um across, so the
    # two corners are 0.179 um apart
    description = inverter(pads={"MN": 3})
    draw(description, rules_with({"li.3": 0.175}), {"MN": 0.705})
    with pytest.raises(LayoutError, match="too near the li1 of the contact at lane 4 \\(li.3\\)"):
        draw(description, rules_with({"li.3": 0.18}), {"MN": 0.705})


def test_and2_pads_at_licon_14(monkeypatch):
    # the p gates of AND2 sit 0.425 um from their track-4 pads, the row's own
    # licon.14 limit; a shared lane's fingers shrink with the rule
    monkeypatch.setattr(row, "SHARED_FINGER_MAX", 0.47)
    draw(and2(), rules_with({"licon.14": 0.425}))
    monkeypatch.setattr(row, "SHARED_FINGER_MAX", 0.46)
    with pytest.raises(LayoutError, match="licon.14"):
        draw(and2(), rules_with({"licon.14": 0.43}))


# A gate of one strip whose pad lies over the other strip is judged against
# the diffusion drawn beside it: a lane away, a finger up to 0.70 um keeps
# licon.14 from the pad contact; two lanes away every finger does.
N_BESIDE = (". . . . Y MN VGND", ". Y _ MP VPWR . .")
N_TWO_AWAY = (". . . . . Y MN VGND", ". Y _ MP VPWR . . .")
P_BESIDE = (". Y _ MN VGND . .", ". . . . Y MP VPWR")
P_TWO_AWAY = (". Y _ MN VGND . . .", ". . . . . Y MP VPWR")
BESIDE = {
    "p pad on track 3, 0.70 um n finger a lane away": (*N_BESIDE, {"MP": 3}, {"MN": 0.70}, None),
    "p pad on track 3, 0.71 um n finger a lane away": (*N_BESIDE, {"MP": 3}, {"MN": 0.71}, "n diffusion at lane 4"),
    "p pad on track 3, 0.84 um n finger two lanes away": (*N_TWO_AWAY, {"MP": 3}, {"MN": 0.84}, None),
    "n pad on track 5, 0.70 um p finger a lane away": (*P_BESIDE, {"MN": 5}, {"MP": 0.70}, None),
    "n pad on track 5, 0.71 um p finger a lane away": (*P_BESIDE, {"MN": 5}, {"MP": 0.71}, "p diffusion at lane 4"),
    "n pad on track 5, 0.84 um p finger two lanes away": (*P_TWO_AWAY, {"MN": 5}, {"MP": 0.84}, None),
    "n pad on track 6, p lanes beside it empty": (*P_TWO_AWAY, {"MN": 6}, {"MP": 0.84}, None),
    "n pad on track 6, 0.42 um p finger a lane away": (*P_BESIDE, {"MN": 6}, {"MP": 0.42}, "p diffusion at lane 4"),
    "n pad on track 7, p lanes beside it empty": (*P_TWO_AWAY, {"MN": 7}, {"MP": 0.84}, None),
    "n pad on track 7, 0.42 um p finger a lane away": (*P_BESIDE, {"MN": 7}, {"MP": 0.42}, "p diffusion at lane 4"),
}


@pytest.mark.parametrize("n, p, pads, widths, diffusion", BESIDE.values(), ids=BESIDE.keys())
def test_pad_beside_other_diffusion(n, p, pads, widths, diffusion):
    description = inverter(n=n, p=p, pads=pads)
    if diffusion is None:
        draw(description, rules.table(), widths)
    else:
        with refused(f"pad at lane 3 is nearer than licon.14 to {diffusion}"):
            draw(description, rules.table(), widths)


def test_pad_poly_from_poly_4():
    # the pad poly on track 5 lies 0.22 um across from the p contact two lanes away
    description = inverter(n=P_TWO_AWAY[0], p=P_TWO_AWAY[1], pads={"MN": 5})
    draw(description, rules_with({"poly.4": 0.22}))
    with refused("pad at lane 3 lies on p diffusion at lane 5 (poly.4)"):
        draw(description, rules_with({"poly.4": 0.225}))


def test_layout_without_n_strip():
    description = inverter()
    del description.layout["n"]
    with pytest.raises(LayoutError, match="layout has no n strip"):
        draw(description, rules.table())


def test_strips_of_unequal_length():
    with pytest.raises(LayoutError, match="the strips have 6 and 5 lanes"):
        draw(inverter(n=". Y _ MN VGND ."), rules.table())


# PINS

def test_pin_left_with_one_access_point():
    routes = dict(and2().layout["route"])
    routes["n1"] = routes["n1"] + [{"track": 6, "lanes": [32, 42]}]
    with pytest.raises(LayoutError, match="pin A has 1 access point"):
        draw(and2(route=routes), rules.table())


def test_chosen_pin():
    assert draw(and2(pins={"CLK": [35, 7]}), rules.table()).pins["CLK"][0] == (35, 7)
    with pytest.raises(LayoutError, match="pin CLK at lane 35 and track 4 is no free crossing"):
        draw(and2(pins={"CLK": [35, 4]}), rules.table())
    with pytest.raises(LayoutError, match="pin CLK has nothing at lane 34"):
        draw(and2(pins={"CLK": [34, 6]}), rules.table())


def test_tap_width(monkeypatch):
    description = cell.load("tap")
    assert draw(description, rules.table()).width == 0.96
    draw(description, rules_with({"licon.5a": 0.08}))
    one_site = cell.load("tap")
    one_site.sites = 1
    with pytest.raises(LayoutError, match="too narrow"):
        draw(one_site, rules.table())
    # past 0.08 um lane 0 must sit a lane out as well, so the row moves with it
    monkeypatch.setattr(row, "FIRST_LANE", 0.72)
    with pytest.raises(LayoutError, match="too narrow"):
        draw(description, rules_with({"licon.5a": 0.085}))


# LANE 0
# Lane 0 holds at most a contact, whose diffusion keeps the edge clearance.

def test_contact_at_lane_0():
    description = inverter(n="VGND MN _ Y", p="VPWR MP _ Y")
    layout = draw(description, rules_with({"licon.5a": 0.08}))
    assert min(shape.um()[0] for shape in layout.shapes if shape.layer in ("ndiff", "pdiff")) == 0.315
    with refused("diffusion at lane 0 comes 0.310 um from the cell edge"):
        draw(description, rules_with({"licon.5a": 0.085}))


# JUMPERS
# In the textbook drawing lanes 7 and 8 are empty in both strips, lane 6
# holds st in the p strip and lane 9 holds st in both.

def test_jumper_on_an_empty_lane():
    routes = dict(and2().layout["route"])
    routes["wt"] = [{"track": 2, "lanes": [7, 12, 30]}, {"track": 6, "lanes": [7, 7]}]
    layout = draw(and2(route=routes, jumpers={"wt": [7]}), rules.table())
    bars = [shape.um() for shape in li_bars(layout, "wt", 7)]
    assert min(bar[1] for bar in bars) < row.track_y(2) < row.track_y(6) < max(bar[3] for bar in bars)


def test_jumper_off_an_empty_lane():
    routes = dict(and2().layout["route"])
    routes["wt"] = [{"track": 2, "lanes": [6, 12, 30]}]
    with refused("jumper of wt at lane 6 is not on an empty, break or spacer lane"):
        draw(and2(route=routes, jumpers={"wt": [6]}), rules.table())
    routes["wt"] = [{"track": 2, "lanes": [7, 12, 30]}]
    with pytest.raises(LayoutError, match="wt has nothing at lane 7"):
        draw(and2(route=routes), rules.table())
    draw(and2(route=routes, jumpers={"wt": [7]}), rules.table())


def test_jumper_from_li_3():
    # the jumper's top on track 6 lies 0.2 um under the st bar at lane 6,
    # 0.07 um across, so the corners are 0.212 um apart
    routes = dict(and2().layout["route"])
    routes["wt"] = [{"track": 2, "lanes": [7, 12, 30]}, {"track": 6, "lanes": [7, 7]}]
    draw(and2(route=routes, jumpers={"wt": [7]}), rules_with({"li.3": 0.21}))
    draw(and2(), rules_with({"li.3": 0.215}))
    with refused("jumper of wt at lane 7 comes nearer than li.3 to the li1 of st at lane 6"):
        draw(and2(route=routes, jumpers={"wt": [7]}), rules_with({"li.3": 0.215}))


def test_jumper_beside_another_net():
    # lane 8 is empty, but st at lane 9 runs the height of the cell
    routes = dict(and2().layout["route"])
    routes["wt"] = [{"track": 2, "lanes": [8, 12, 30]}]
    with refused("jumper of wt at lane 8 comes nearer than li.3 to the li1 of st at lane 9"):
        draw(and2(route=routes, jumpers={"wt": [8]}), rules.table())


# An inverter whose n strip joins the Y contacts at lanes 1 and 5 across
# spacers at lanes 2 to 4; lane 5 holds Y in both strips and lane 7 the gates.
SPACERS = {"n": ". Y _ _ _ Y _ MN VGND", "p": ". . . . . Y _ MP VPWR"}


@pytest.mark.parametrize("lane, kind", [(3, None), (5, "contact"), (7, "gate")])
def test_jumper_on_a_spacer_lane(lane, kind):
    routes = {"Y": [{"track": 1, "lanes": [1, lane]}, {"track": 2, "lanes": [lane, 5]}]}
    description = inverter(route=routes, jumpers={"Y": [lane]}, **SPACERS)
    if kind is None:
        layout = draw(description, rules.table())
        assert layout.lanes["n"][lane].kind == "spacer" and layout.lanes["p"][lane].kind == "empty"
    else:
        with refused(f"jumper of Y at lane {lane} is not on an empty, break or spacer lane"):
            draw(description, rules.table())


# SHARED LANES
# Lanes 3 and 5 of the NAND2 each hold an n gate and a p gate of different
# nets: the n pad on track 3, the p pad on track 5.

def test_shared_lane_draws():
    layout = draw(nand2(), rules.table())
    for lane, low, high in ((3, "A", "B"), (5, "B", "A")):
        centres = {shape.net: (shape.um()[1] + shape.um()[3]) / 2 for shape in shapes_at(layout, "pc", lane)}
        assert centres == {low: pytest.approx(row.track_y(3)), high: pytest.approx(row.track_y(5))}
        poly = shapes_at(layout, "poly", lane)
        n_top = max(shape.um()[3] for shape in poly if shape.net == f"poly{lane}n")
        p_bottom = min(shape.um()[1] for shape in poly if shape.net == f"poly{lane}p")
        assert p_bottom - n_top >= rules.table()["poly.2"]


def test_shared_lane_holds_one_0_70_finger():
    layout = draw(nand2(), rules.table(), {"MNa": 0.70, "MPb": 0.70})
    assert [lane.finger for lane in layout.lanes["n"] if lane.device == "MNa"] == [0.7]
    assert [lane.finger for lane in layout.lanes["p"] if lane.device == "MPb"] == [0.7]


def test_shared_lane_refuses_0_71_folded_into_three():
    with refused("MNa: 0.71 um in 3 fingers at 1 placement(s) between its drain and source "
                 "gives fingers of 0.235 um"):
        draw(nand2(), rules.table(), {"MNa": 0.71, "MPb": 0.71})


def test_shared_lane_folds_alike():
    layout = draw(nand2(), rules.table(), {"MNa": 1.26, "MPb": 1.26})
    assert gate_lanes(layout, "MNa") == gate_lanes(layout, "MPb") == 3
    with refused("MNa and MPb share a lane but fold differently"):
        draw(nand2(), rules.table(), {"MNa": 1.26})


def test_shared_pads_a_track_nearer():
    with refused("the two pads at lane 3 are nearer than poly.2"):
        draw(nand2(pads={"MNa": 4}), rules.table())
    with refused("the two pads at lane 3 are nearer than poly.2"):
        draw(nand2(pads={"MPb": 4}), rules.table())


def test_shared_n_pad_above_p_pad():
    with refused("lane 3 has its n pad above its p pad"):
        draw(nand2(pads={"MNa": 5, "MPb": 3}), rules.table())


def test_rail_gate_on_a_shared_lane_is_not_tied():
    description = nand2()
    description.device("MPb").gate = "VGND"
    description.ports = [port for port in description.ports if port != "B"]
    description.inputs = ["A"]
    layout = draw(description, rules.table())
    y, pad = row.track_y(5), layout.dims.pad_li
    assert [bar.um()[1::2] for bar in li_bars(layout, "VGND", 3)] == [pytest.approx((y - pad, y + pad))]


# GATE POLY OF NEIGHBOURING LANES
# An n gate and a p gate on neighbouring lanes: with the p pad two tracks
# above the n pad the lines end apart, with it two tracks below they run
# side by side 0.09 um apart. The p drain sits on an even lane, off the pin
# grid, so the pin step is left out.

NEIGHBOURS = {"n": ". Y MN VGND . .", "p": ". . VPWR MP Y ."}


@pytest.fixture
def no_pins(monkeypatch):
    monkeypatch.setattr(pads, "pins", lambda *arguments: None)


def test_neighbouring_gates_with_p_pad_above(no_pins):
    layout = draw(inverter(pads={"MN": 3, "MP": 5}, **NEIGHBOURS), rules.table(), {"MP": 0.42})
    lines = sorted(shape.um() for shape in layout.shapes if shape.layer == "poly"
                   and shape.um()[2] - shape.um()[0] < 0.2)
    assert lines[0][3] + 0.21 <= lines[1][1] + 1e-9


def test_neighbouring_gates_with_p_pad_below(no_pins):
    with refused("gate poly at lanes 2 and 3 is nearer than poly.2"):
        draw(inverter(pads={"MN": 5, "MP": 3}, **NEIGHBOURS), rules.table(), {"MP": 0.42})
