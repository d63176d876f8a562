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

    def um(self):
        return tuple(microns(value) for value in (self.x0, self.y0, self.x1, self.y1))


def rect(layer, x0, y0, x1, y1, net=""):
    """A rectangle from corners in um."""
    return Rect(layer, units(x0), units(y0), units(x1), units(y1), net)


def distance(first, second):
    across = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    along = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return math.hypot(across, along)

