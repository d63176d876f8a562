from dataclasses import dataclass

from birail import row
from birail.layout import stick
from birail.layout.dims import SLACK, LayoutError, licons, snap, strip_span
from birail.layout.geometry import distance, rect, units

RAILS = {"VGND": 0.0, "VPWR": row.HEIGHT}


@dataclass
class Terminal:
    """A vertical li1 bar of one net at one lane."""
    net: str
    lane: int
    low: float
    high: float
    kind: str            # "contact", "pad", "jumper"

    def cover(self, low, high):
        self.low = min(self.low, low)
        self.high = max(self.high, high)

    def shape(self, dims):
        x = row.lane_x(self.lane)
        return rect("locali", x - dims.bar, self.low, x + dims.bar, self.high, self.net)


def diffusion_rect(key, index, lane, dims):
    x = row.lane_x(index)
    reach = dims.gate_reach if lane.kind == "gate" else dims.diff_end
    low, high = strip_span(key, lane.height)
    return rect("ndiff" if key == "n" else "pdiff", x - reach, low, x + reach, high, f"{key}run{lane.run}")


def diffusion(layout, strips):
    for key in ("n", "p"):
        for first, last in stick.runs(strips[key]):
            for index in range(first, last + 1):
                layout.shapes.append(diffusion_rect(key, index, strips[key][index], layout.dims))


# CONTACTS

def contacts(layout, strips, source):
    """li1 bars of every diffusion contact. One net contacted in both strips on
    one lane takes a single bar (a crossing) where no gate lies beside the
    lane, because a crossing bar spans the gap where the gate pads sit."""
    dims = layout.dims
    terminals = []
    for key in ("n", "p"):
        for index, lane in enumerate(strips[key]):
            if lane.kind != "contact":
                continue
            x = row.lane_x(index)
            squares = licons(key, lane.height, dims)
            if not squares:
                raise LayoutError(f"{source}: no room for a contact at {key} lane {index}")
            for y in squares:
                layout.add("ndc" if key == "n" else "pdc", x - dims.half, y - dims.half,
                           x + dims.half, y + dims.half, lane.net)
            low = min(squares) - dims.half - dims.li_end
            high = max(squares) + dims.half + dims.li_end
            terminal = Terminal(lane.net, index, low, high, "contact")
            if lane.net in RAILS:
                rail = RAILS[lane.net]
                if (key == "n") != (lane.net == "VGND"):
                    raise LayoutError(f"{source}: {lane.net} contact in the {key} strip")
                terminal.cover(rail, rail)
            terminals.append(terminal)

    # crossings
    by_lane = {}
    for terminal in terminals:
        by_lane.setdefault(terminal.lane, []).append(terminal)
    for index, group in by_lane.items():
        if len(group) == 2 and group[0].net == group[1].net and group[0].net not in RAILS \
                and not _gate_beside(strips, index):
            group[0].cover(group[1].low, group[1].high)
            terminals.remove(group[1])
    return terminals


def _gate_beside(strips, index):
    return any(strips[key][other].kind == "gate" for key in ("n", "p")
               for other in (index - 1, index + 1) if 0 <= other < len(strips[key]))


# JUMPERS
# A jumper is an li1 bar of one net on a lane that holds no gate and no
# contact in either strip (an empty lane, a diffusion break or a spacer). It
# spans the contacts of its own net on the lanes beside it, so that a net can
# cross the gap between the strips without a contact of its own, and routes
# may land on it.

def jumpers(spec, strips, terminals, mapping, source):
    found = set()
    for net, lanes in spec.get("jumpers", {}).items():
        for lane in lanes:
            index = mapping.get(lane, -1)
            if index < 0 or any(strips[key][index].kind not in ("empty", "spacer") for key in ("n", "p")):
                raise LayoutError(f"{source}: jumper of {net} at lane {lane} is not on an empty, "
                                  f"break or spacer lane")
            beside = [terminal for terminal in terminals
                      if terminal.net == net and terminal.kind == "contact" and abs(terminal.lane - index) == 1]
            if beside:
                terminals.append(Terminal(net, index, min(bar.low for bar in beside),
                                          max(bar.high for bar in beside), "jumper"))
            found.add((net, index))
    return found


def check_jumpers(layout, terminals, source):
    dims = layout.dims
    for jumper in (terminal for terminal in terminals if terminal.kind == "jumper"):
        bar = jumper.shape(dims)
        for other in terminals:
            if other.net != jumper.net and abs(other.lane - jumper.lane) <= 1 \
                    and li_clash(dims, bar, other.shape(dims)):
                raise LayoutError(f"{source}: jumper of {jumper.net} at lane {jumper.lane} comes "
                                  f"nearer than li.3 to the li1 of {other.net} at lane {other.lane}")


# MET1 ROUTES

def routes(layout, spec, terminals, jumpers, mapping, source):
    dims = layout.dims
    for net, segments in spec.get("route", {}).items():
        for segment in segments:
            track = segment["track"]
            if track not in row.FREE_TRACKS:
                raise LayoutError(f"{source}: {net} on track {track}, not a free track")
            y = row.track_y(track)
            lanes = [mapping.get(lane, -1) for lane in segment["lanes"]]
            if len(lanes) < 2 or -1 in lanes:
                raise LayoutError(f"{source}: route of {net} needs two lanes of the stick")
            for index in lanes:
                if (net, index) in jumpers:
                    terminal = next((bar for bar in terminals if bar.net == net and bar.lane == index
                                     and bar.kind == "jumper"), None)
                    if terminal is None:
                        terminal = Terminal(net, index, y - dims.mcon, y + dims.mcon, "jumper")
                        terminals.append(terminal)
                else:
                    terminal = find(terminals, net, index, y)
                if terminal is None:
                    raise LayoutError(f"{source}: {net} has nothing at lane {index} to reach track {track}")
                terminal.cover(y - dims.mcon, y + dims.mcon)
                x = row.lane_x(index)
                layout.add("viali", x - dims.mcon, y - dims.mcon, x + dims.mcon, y + dims.mcon, net)
            x0, x1 = row.lane_x(min(lanes)) - dims.wire[0], row.lane_x(max(lanes)) + dims.wire[0]
            grow = max(0.0, dims.wire_length - (x1 - x0)) / 2
            x0, x1 = snap(x0 - grow, -1), snap(x1 + grow, 1)
            layout.add("metal1", x0, y - dims.wire[1], x1, y + dims.wire[1], net)


def find(terminals, net, lane, y):
    found = [terminal for terminal in terminals if terminal.net == net and terminal.lane == lane]
    if not found:
        return None
    return min(found, key=lambda terminal: 0 if terminal.low <= y <= terminal.high
               else min(abs(terminal.low - y), abs(terminal.high - y)))


# LI1

def li_bars(layout, terminals):
    dims = layout.dims
    for terminal in terminals:
        layout.shapes.append(terminal.shape(dims))
    # Neighbouring bars of one net would leave a notch, so they are bridged.
    for first in terminals:
        for second in terminals:
            if first.net == second.net and second.lane == first.lane + 1:
                low, high = max(first.low, second.low), min(first.high, second.high)
                if high > low:
                    layout.add("locali", row.lane_x(first.lane) - dims.bar, low,
                               row.lane_x(second.lane) + dims.bar, high, first.net)


def li_clash(dims, first, second):
    """Two li1 shapes nearer than li.3, measured corner to corner as the kit does."""
    return distance(first, second) < units(dims.li_space) - SLACK
