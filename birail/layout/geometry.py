"""Rectangles on a 5 nm grid and a spacing check between nets."""

from dataclasses import dataclass
import math

UNIT = 0.005                # um per database unit


def units(um):
    value = um / UNIT
    if abs(value - round(value)) > 1e-6:
        raise ValueError(f"{um} um is off the {UNIT} um grid")
    return int(round(value))


def microns(value):
    return round(value * UNIT, 4)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    @property
    def width(self):
        return min(self.x1 - self.x0, self.y1 - self.y0)

    def grown(self, x0=0, y0=0, x1=0, y1=0):
        return Rect(self.layer, self.x0 - x0, self.y0 - y0, self.x1 + x1, self.y1 + y1, self.net)

    def covers(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and self.x1 >= other.x1 and self.y1 >= other.y1

    def um(self):
        return tuple(microns(v) for v in (self.x0, self.y0, self.x1, self.y1))


def rect(layer, x0, y0, x1, y1, net=""):
    """A rectangle from corners in um."""
    return Rect(layer, units(x0), units(y0), units(x1), units(y1), net)


def distance(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def spacing_faults(shapes, layer, space):
    """Pairs of shapes of different nets on one layer nearer than space (um)."""
    limit = units(space)
    items = sorted((s for s in shapes if s.layer == layer), key=lambda s: s.x0)
    faults = []
    for index, first in enumerate(items):
        for second in items[index + 1:]:
            if second.x0 - first.x1 >= limit:
                break
            if first.net == second.net:
                continue
            gap = distance(first, second)
            if gap < limit - 1e-9:
                faults.append((first, second, microns(gap)))
    return faults

