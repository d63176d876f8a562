import math

from birail import row
from birail.layout.geometry import UNIT

SLACK = 1e-9


class LayoutError(Exception):
    pass


class Dims:
    """Drawn sizes and lane counts, each from the rules it rests on."""

    def __init__(self, rules):
        contact = rules["licon.1"] / 2
        self.half = contact                                            # half a licon
        self.bar = _up(max(rules["licon.1"], rules["li.1"]) / 2)       # half width of an li1 bar
        self.mcon = rules["ct.1"] / 2
        self.pad_poly = (contact + rules["licon.8"], contact + rules["licon.8a"])
        self.li_end = rules["li.5"]
        self.pad_li = _up(max(contact + rules["li.5"], rules["li.6"] / (4 * self.bar)))
        self.wire = (self.mcon + rules["m1.5"], _up(max(self.mcon + rules["m1.4"], rules["m1.1"] / 2)))
        self.wire_length = rules["m1.6"] / (2 * self.wire[1])          # least met1 length for its area
        self.diff_end = contact + rules["licon.5a"]
        self.gate = rules["poly.1a"] / 2
        self.gate_reach = self.gate + rules["poly.7"]
        self.licon_pitch = rules["licon.1"] + rules["licon.2"]
        self.licon_edge = rules["licon.5c"]
        self.endcap = rules["poly.8"]
        self.pad_to_diff = rules["licon.14"]
        self.poly_to_diff = rules["poly.4"]
        self.poly_space = rules["poly.2"]
        self.li_space = rules["li.3"]
        self.metal_space = rules["m1.2"]

        # Two runs that end on contacts need difftap.3 between their diffusions.
        self.break_lanes = math.ceil((rules["difftap.3"] + 2 * self.diff_end) / row.LANE - 1e-6)

        problems = row.check(rules)
        if row.LANE - self.gate - contact < rules["licon.11"] - SLACK:
            problems.append("lanes are too close for a diffusion contact beside a gate (licon.11)")
        if round(row.GATE_LENGTH, 4) != rules["poly.1a"]:
            problems.append("the row's gate length differs from poly.1a")
        if row.TRACK_PITCH - 2 * self.wire[1] < self.metal_space - SLACK:
            problems.append("met1 wires on neighbouring tracks are nearer than m1.2")
        if row.TRACK_PITCH - rules["ct.1"] < rules["ct.2"] - SLACK:
            problems.append("mcons on neighbouring tracks are nearer than ct.2")
        if problems:
            raise LayoutError("; ".join(problems))


def snap(value, direction):
    """value on the 5 nm grid, rounded away from the shape's centre."""
    steps = value / UNIT
    steps = math.ceil(steps - 1e-6) if direction > 0 else math.floor(steps + 1e-6)
    return round(steps * UNIT, 4)


def _up(value):
    return snap(value, 1)


def strip_span(key, height):
    """Bottom and top of a diffusion of the given height in the n or p strip."""
    if key == "n":
        return row.NSTRIP[0], round(row.NSTRIP[0] + height, 4)
    return round(row.PSTRIP[1] - height, 4), row.PSTRIP[1]


def licons(key, height, dims):
    low, high = strip_span(key, height)
    squares = []
    if key == "n":
        top = high - dims.licon_edge
        y = low + dims.licon_edge + dims.half
        while y + dims.half <= top + SLACK:
            squares.append(round(y, 4))
            y += dims.licon_pitch
    else:
        bottom = low + dims.licon_edge
        y = high - dims.licon_edge - dims.half
        while y - dims.half >= bottom - SLACK:
            squares.append(round(y, 4))
            y -= dims.licon_pitch
    return squares
