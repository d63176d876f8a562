import re

from birail import row, rules
from conftest import ROOT


def site_lef():
    text = (ROOT / "lef" / "birail_site.lef").read_text()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    return {
        "name": re.search(r"^SITE\s+(\S+)", text, re.M).group(1),
        "width": float(size.group(1)),
        "height": float(size.group(2)),
        "class": re.search(r"CLASS\s+(\S+)", text).group(1),
        "symmetry": re.search(r"SYMMETRY\s+([^;]+);", text).group(1).split(),
    }


def test_site_lef_matches_row():
    site = site_lef()
    assert site["name"] == row.SITE
    assert site["width"] == row.SITE_WIDTH
    assert site["height"] == row.HEIGHT
    assert site["class"] == "CORE"
    assert site["symmetry"] == ["Y"]


def test_tracks():
    assert [row.track_y(k) for k in (0, 1, 4, 8)] == [0.185, 0.555, 1.665, 3.145]
    assert row.track_y(8) + row.TRACK_OFFSET == row.HEIGHT
    assert row.FREE_TRACKS == (1, 2, 3, 4, 5, 6, 7)


def test_track_out_of_row():
    for bad in (-1, 9):
        try:
            row.track_y(bad)
        except ValueError:
            continue
        raise AssertionError(f"track {bad} accepted")


def test_grid():
    assert row.grid_x(0) == 0.24 and row.grid_x(3) == 1.68
    assert row.on_grid(row.lane_x(0)) and not row.on_grid(row.lane_x(1))


def test_row_keeps_rules():
    assert row.check(rules.table()) == []


def test_row_check_catches_tighter_rule():
    values = {name: rules.table()[name] for name in rules.USED}
    values["difftap.9"] = 0.52            # n diffusion would come too near the n-well
    table = rules.Rules(values, "case")
    assert any("difftap.9" in problem for problem in row.check(table))
