import pytest

from birail import cell, row, rules
from birail.layout import LayoutError, draw


def and2():
    return cell.load("and2")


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


def test_generator_reads_rule_table():
    values = {name: rules.table()[name] for name in rules.USED}
    values["m1.2"] = 0.145         # the row's track pitch leaves exactly 0.14 um between wires
    with pytest.raises(LayoutError, match="m1.2"):
        draw(and2(), rules.Rules(values, "case"))
    values = {name: rules.table()[name] for name in rules.USED}
    values["licon.11"] = 0.09      # a contact 0.24 um from a gate centre keeps 0.08 um
    with pytest.raises(LayoutError, match="licon.11"):
        draw(and2(), rules.Rules(values, "case"))
