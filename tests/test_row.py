import re

import pytest

from birail import row, rules
from conftest import ROOT, rules_with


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
    assert row.lane_x(0) == 0.48
    # odd lanes are site centres
    assert row.on_grid(row.lane_x(1)) and not row.on_grid(row.lane_x(0))
    assert row.on_grid(row.lane_x(3)) and not row.on_grid(row.lane_x(2))


def test_row_keeps_rules():
    assert row.check(rules.table()) == []


# rule changes, row constants, and a word of the one report, or None
LIMITS = {
    "nsd.2 at edge clearance": ({"nsd.2": 0.38}, {}, None),
    "nsd.2 past": ({"nsd.2": 0.385}, {}, "half nsd.2"),
    "psd.2 at edge clearance": ({"psd.2": 0.38}, {}, None),
    "psd.2 past": ({"psd.2": 0.385}, {}, "half psd.2"),
    "nsd.1 at limit": ({"nsd.1": 0.5}, {}, None),
    "nsd.1 past": ({"nsd.1": 0.505}, {}, "under nsd.1"),
    "psd.1 at limit": ({"psd.1": 0.5}, {}, None),
    "psd.1 past": ({"psd.1": 0.505}, {}, "under psd.1"),
    "difftap.1 at limit": ({"difftap.1": 0.25}, {}, None),
    "difftap.1 past": ({"difftap.1": 0.255}, {}, "difftap.1"),
    "n strip holds a finger": ({}, {"NSTRIP": (0.32, 1.16)}, None),
    "n strip too narrow": ({}, {"NSTRIP": (0.32, 1.155)}, "the n strip of 0.835 um holds no"),
    "p strip holds a finger": ({}, {"PSTRIP": (2.17, 3.01)}, None),
    "p strip too narrow": ({}, {"PSTRIP": (2.175, 3.01)}, "the p strip of 0.835 um holds no"),
    "n strip at edge": ({}, {"NSTRIP": (0.315, 1.16)}, None),
    "n strip past edge": ({}, {"NSTRIP": (0.31, 1.155)}, "nearer the row edge"),
    "p strip at edge": ({}, {"PSTRIP": (2.17, 3.015)}, None),
    "p strip past edge": ({}, {"PSTRIP": (2.18, 3.02)}, "nearer the row edge"),
    "two least fingers": ({}, {"FINGER_MIN": 0.42}, None),
    "least finger past half": ({}, {"FINGER_MIN": 0.425}, "two least fingers"),
    "licon.14 at limit": ({"licon.14": 0.425}, {"SHARED_FINGER_MAX": 0.47}, None),
    "licon.14 past": ({"licon.14": 0.43}, {"SHARED_FINGER_MAX": 0.46}, "no room for a poly contact"),
    "li.1 at the rail strip": ({"li.1": 0.17}, {}, None),
    "li.1 past": ({"li.1": 0.175}, {}, "narrower than li.1"),
    "difftap.9 at limit": ({"difftap.9": 0.51}, {}, None),
    "difftap.9 past": ({"difftap.9": 0.515}, {}, "difftap.9"),
    "difftap.8 at limit": ({"difftap.8": 0.51}, {}, None),
    "difftap.8 past": ({"difftap.8": 0.515}, {}, "difftap.8"),
    "nwell.1 at limit": ({"nwell.1": 1.855}, {}, None),
    "nwell.1 past": ({"nwell.1": 1.86}, {}, "nwell.1"),
    "nwell.2a at limit": ({"nwell.2a": 3.33}, {}, None),
    "nwell.2a past": ({"nwell.2a": 3.335}, {}, "nwell.2a"),
    "difftap.10 at limit": ({"difftap.10": 0.94}, {}, None),
    "difftap.10 past": ({"difftap.10": 0.945}, {}, "difftap.10"),
    "difftap.11 at limit": ({"difftap.11": 0.94}, {}, None),
    "difftap.11 past": ({"difftap.11": 0.945}, {}, "difftap.11"),
    "lane 0 on the edge": ({}, {"FIRST_LANE": 0.24}, "diffusion at lane 0 comes 0.115 um from the cell edge"),
    "lane 0 contact at edge clearance": ({"licon.5a": 0.08}, {}, None),
    "lane 0 contact past": ({"licon.5a": 0.085}, {}, "diffusion at lane 0 comes 0.310 um"),
    "lane 0 a lane out for a wider contact": ({"licon.5a": 0.085}, {"FIRST_LANE": 0.72}, None),
    "lane 0 a lane out past": ({"licon.5a": 0.08}, {"FIRST_LANE": 0.72},
                               "lane 0 at 0.72 um could sit one lane nearer the cell edge"),
    "lane 0 off the grid": ({}, {"FIRST_LANE": 0.485}, "lane 0 is off the lane grid"),
    "shared maximum at licon.14": ({"licon.14": 0.195}, {}, None),
    "shared maximum past licon.14": ({"licon.14": 0.2}, {},
                                     "finger of 0.7 um comes nearer its pad than licon.14 (room for 0.695 um)"),
    "shared maximum the widest that fits": ({"licon.14": 0.19}, {}, None),
    "shared maximum under a wider fit": ({"licon.14": 0.185}, {},
                                         "a shared lane holds 0.710 um fingers, more than its maximum of 0.7 um"),
    "shared maximum past": ({}, {"SHARED_FINGER_MAX": 0.71}, "finger of 0.71 um comes nearer its pad"),
    "shared maximum a step short": ({}, {"SHARED_FINGER_MAX": 0.69}, "more than its maximum of 0.69 um"),
    "shared pads on tracks 3 and 6": ({}, {"SHARED_PAD_TRACKS": (3, 6)}, "(room for 0.335 um)"),
}


@pytest.mark.parametrize("changes, constants, word", LIMITS.values(), ids=LIMITS.keys())
def test_row_check_limits(monkeypatch, changes, constants, word):
    for name, value in constants.items():
        monkeypatch.setattr(row, name, value)
    problems = row.check(rules_with(changes))
    if word is None:
        assert problems == []
    else:
        assert len(problems) == 1 and word in problems[0], problems
