import copy
import math
from dataclasses import dataclass, field

from birail import cell as cells, row
from birail.layout import stick
from birail.layout.geometry import UNIT, distance, rect, units

RAILS = {"VGND": 0.0, "VPWR": row.HEIGHT}
SLACK = 1e-9

# LEF classes by the kind of the description; every row cell may be flipped in x
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
SYMMETRY = "X Y"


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
        # A pad lies on diffusion of the other strip up to this many lanes away.
        self.pad_reach = math.ceil((self.pad_poly[0] + self.poly_to_diff + self.diff_end) / row.LANE - 1e-6) - 1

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


@dataclass
class Layout:
    cell: str
    width: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)      # (name, layer, Rect, port index, class, use)
    properties: dict = field(default_factory=dict)
    lanes: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)        # port: [(lane, track), ...] access points
    dims: object = None

    def add(self, layer, x0, y0, x1, y1, net=""):
        self.shapes.append(rect(layer, x0, y0, x1, y1, net))


@dataclass
class Placed:
    name: str
    strip: str
    gate: str
    drain: str
    source: str


def _sites(width):
    return math.ceil(round(width / row.SITE_WIDTH, 6))


def _frame(layout, cell):
    dims = layout.dims
    width = layout.width
    top = row.HEIGHT
    half_rail = row.RAIL_WIDTH / 2
    half_li = row.LI_RAIL_WIDTH / 2
    layout.add("nwell", -row.WELL_OVERHANG, row.NWELL_BOTTOM, width + row.WELL_OVERHANG,
               top + row.WELL_OVERHANG, "VPB")
    layout.add("pwell", 0, 0, width, row.NWELL_BOTTOM, "VNB")
    for net, y in RAILS.items():
        layout.add("metal1", 0, y - half_rail, width, y + half_rail, net)
        layout.add("locali", 0, y - half_li, width, y + half_li, net)
        for column in range(_sites(width)):
            x = row.grid_x(column)
            layout.add("viali", x - dims.mcon, y - dims.mcon, x + dims.mcon, y + dims.mcon, net)
    for net, layer, y, column, use in (("VGND", "metal1", 0.0, 0, "ground"), ("VPWR", "metal1", top, 0, "power"),
                                       ("VNB", "pwell", dims.half, 1, "ground"), ("VPB", "nwell", top, 1, "power")):
        x = row.grid_x(min(column, _sites(width) - 1))
        if net in cell.ports:
            box = rect(layer, x - dims.half, y - dims.half, x + dims.half, y + dims.half)
            layout.labels.append((net, layer, box, cell.ports.index(net) + 1, "bidirectional", use))
    layout.properties.update({
        "LEFsite": row.SITE,
        "LEFclass": CLASSES.get(cell.kind, "CORE"),
        "LEFsymmetry": SYMMETRY,
        "FIXED_BBOX": (0, 0, width, top),
    })


def _devices(cell):
    placed = {}
    for device in cell.devices:
        placed[device.name] = Placed(device.name, "p" if device.type == "pfet" else "n",
                                     device.gate, device.drain, device.source)
    return placed


def draw(cell, rules, widths=None):
    """Every shape of the cell; widths overrides device widths by name."""
    if widths:
        cell = copy.copy(cell)
        cell.widths = dict(widths)
    dims = Dims(rules)
    if cell.kind in ("tap", "fill"):
        return _draw_plain(cell, rules, dims)
    faults = []
    placed = _devices(cell)
    spec = cell.layout
    for key in ("n", "p"):
        if key not in spec:
            raise LayoutError(f"{cell.source}: layout has no {key} strip")
    try:
        strips = {key: stick.parse(spec[key], placed, key) for key in ("n", "p")}
        fingers = {name: cell.fingers(cell.device(name)) for name in placed}
        strips, mapping = stick.expand(strips, lambda name: fingers[name])
    except stick.StickError as error:
        raise LayoutError(f"{cell.source}: {error}") from None
    floor = cells.finger_faults(cell)
    if floor:
        raise LayoutError(f"{cell.source}: " + "; ".join(floor))
    for key in ("n", "p"):
        queue = {name: list(fingers[name]) for name in placed}
        for lane in strips[key]:
            if lane.kind == "gate":
                lane.finger = queue[lane.device].pop(0)
        for name, left in queue.items():
            if left and placed[name].strip == key:
                raise LayoutError(f"{cell.source}: {name} is not placed in the {key} strip")
        faults += stick.check(strips[key], placed, key, dims.break_lanes)
        stick.heights(strips[key])
    missing = [name for name in placed
               if not any(lane.device == name for lane in strips[placed[name].strip])]
    if missing:
        faults.append(f"devices not in the stick order: {', '.join(missing)}")
    if faults:
        raise LayoutError(f"{cell.source}: " + "; ".join(faults))

    count = len(strips["n"])
    last = max(index for index in range(count)
               if strips["n"][index].kind != "empty" or strips["p"][index].kind != "empty")
    width = max(_sites(row.lane_x(last) + dims.diff_end + row.EDGE_CLEARANCE), cell.sites) * row.SITE_WIDTH
    layout = Layout(cell.name, round(width, 4), dims=dims)
    layout.lanes = strips
    _frame(layout, cell)

    terminals = []
    pad_track = dict(spec.get("pads", {}))
    for name in pad_track:
        if name not in placed:
            raise LayoutError(f"{cell.source}: pad given for unknown device {name}")

    # DIFFUSION
    for key, layer in (("n", "ndiff"), ("p", "pdiff")):
        for first, last_lane in stick.runs(strips[key]):
            for index in range(first, last_lane + 1):
                lane = strips[key][index]
                x = row.lane_x(index)
                reach = dims.gate_reach if lane.kind == "gate" else dims.diff_end
                low, high = _strip(key, lane.height)
                layout.add(layer, x - reach, low, x + reach, high, f"{key}run{lane.run}")

    # CONTACTS
    for key in ("n", "p"):
        for index, lane in enumerate(strips[key]):
            if lane.kind != "contact":
                continue
            x = row.lane_x(index)
            squares = _licons(key, lane.height, dims)
            if not squares:
                raise LayoutError(f"{cell.source}: no room for a contact at {key} lane {index}")
            for y in squares:
                layout.add("ndc" if key == "n" else "pdc", x - dims.half, y - dims.half,
                           x + dims.half, y + dims.half, lane.net)
            low = min(squares) - dims.half - dims.li_end
            high = max(squares) + dims.half + dims.li_end
            terminal = Terminal(lane.net, index, low, high, "contact")
            if lane.net in RAILS:
                rail = RAILS[lane.net]
                if (key == "n") != (lane.net == "VGND"):
                    raise LayoutError(f"{cell.source}: {lane.net} contact in the {key} strip")
                terminal.cover(rail, rail)
            terminals.append(terminal)

    # CROSSINGS
    by_lane = {}
    for terminal in terminals:
        by_lane.setdefault(terminal.lane, []).append(terminal)
    for index, group in by_lane.items():
        if len(group) == 2 and group[0].net == group[1].net and group[0].net not in RAILS:
            group[0].cover(group[1].low, group[1].high)
            terminals.remove(group[1])

    # GATES AND PADS
    pads = []
    for index in range(count):
        nlane, plane = strips["n"][index], strips["p"][index]
        gates = [lane for lane in (nlane, plane) if lane.kind == "gate"]
        if not gates:
            continue
        if len(gates) == 2 and nlane.net != plane.net:
            raise LayoutError(f"{cell.source}: lane {index} holds gates of {nlane.net} and {plane.net}")
        tracks = {pad_track[lane.device] for lane in gates if lane.device in pad_track}
        if len(tracks) > 1:
            raise LayoutError(f"{cell.source}: lane {index} has two pad heights")
        track = tracks.pop() if tracks else row.GAP_PAD_TRACK
        pad = row.track_y(track)
        x = row.lane_x(index)
        low = high = pad
        for lane, key in ((nlane, "n"), (plane, "p")):
            if lane.kind != "gate":
                continue
            diffusion_low, diffusion_high = _strip(key, lane.height)
            low = min(low, diffusion_low - dims.endcap)
            high = max(high, diffusion_high + dims.endcap)
            if key == "n" and pad - dims.half < diffusion_high + dims.pad_to_diff - SLACK:
                raise LayoutError(f"{cell.source}: pad of {lane.device} too near its diffusion (licon.14)")
            if key == "p" and pad + dims.half > diffusion_low - dims.pad_to_diff + SLACK:
                raise LayoutError(f"{cell.source}: pad of {lane.device} too near its diffusion (licon.14)")
        for key in ("n", "p"):
            other = strips[key]
            if other[index].kind == "gate":
                continue
            strip_low, strip_high = row.NSTRIP if key == "n" else row.PSTRIP
            overlaps = (pad + dims.pad_poly[1] > strip_low - dims.poly_to_diff
                        and pad - dims.pad_poly[1] < strip_high + dims.poly_to_diff)
            near = other[max(0, index - dims.pad_reach):index + dims.pad_reach + 1]
            if overlaps and any(lane.kind != "empty" for lane in near):
                raise LayoutError(f"{cell.source}: pad at lane {index} lies on {key} diffusion (poly.4)")
        pad_bar = rect("locali", x - dims.bar, pad - dims.pad_li, x + dims.bar, pad + dims.pad_li)
        for contact in terminals:
            if contact.kind == "contact" and abs(contact.lane - index) <= 1 and contact.net != gates[0].net:
                contact_bar = rect("locali", row.lane_x(contact.lane) - dims.bar, contact.low,
                                   row.lane_x(contact.lane) + dims.bar, contact.high)
                if _li_clash(dims, pad_bar, contact_bar):
                    raise LayoutError(f"{cell.source}: pad at lane {index} lies too near the li1 of "
                                      f"the contact at lane {contact.lane} (li.3)")
        for lane_before, y_before in pads:
            if _pads_clash(dims, index - lane_before, pad - y_before):
                raise LayoutError(f"{cell.source}: pads at lanes {lane_before} and {index} "
                                  f"are nearer than poly.2")
        pads.append((index, pad))
        net = gates[0].net
        layout.add("poly", x - dims.gate, low, x + dims.gate, high, f"poly{index}")
        layout.add("poly", x - dims.pad_poly[0], pad - dims.pad_poly[1], x + dims.pad_poly[0],
                   pad + dims.pad_poly[1], f"poly{index}")
        layout.add("pc", x - dims.half, pad - dims.half, x + dims.half, pad + dims.half, net)
        terminal = Terminal(net, index, pad - dims.pad_li, pad + dims.pad_li, "pad")
        if net in RAILS:
            terminal.cover(RAILS[net], RAILS[net])
        terminals.append(terminal)

    # FINGERS OF ONE DEVICE ON ONE PAD HEIGHT
    pad_bars = sorted((terminal for terminal in terminals if terminal.kind == "pad"),
                      key=lambda terminal: terminal.lane)
    for first, second in zip(pad_bars, pad_bars[1:]):
        first_gate, second_gate = (_gate_at(strips, bar.lane) for bar in (first, second))
        if first_gate.device == second_gate.device and second.lane - first.lane == 2:
            y = (first.low + first.high) / 2
            layout.add("locali", row.lane_x(first.lane) - dims.bar, y - dims.bar,
                       row.lane_x(second.lane) + dims.bar, y + dims.bar, first_gate.net)

    # JUMPERS
    # A jumper is an li1 bar of one net on a lane that is empty in both strips,
    # so that a route can change tracks across the gap without a contact.
    jumpers = {}
    for net, lanes in spec.get("jumpers", {}).items():
        for lane in lanes:
            index = mapping.get(lane, -1)
            if index < 0 or any(strips[key][index].kind != "empty" for key in ("n", "p")):
                raise LayoutError(f"{cell.source}: jumper of {net} at lane {lane} is not on an "
                                  f"empty lane")
            jumpers[(net, index)] = True

    # MET1 ROUTES
    for net, segments in spec.get("route", {}).items():
        for segment in segments:
            track = segment["track"]
            if track not in row.FREE_TRACKS:
                raise LayoutError(f"{cell.source}: {net} on track {track}, not a free track")
            y = row.track_y(track)
            lanes = [mapping.get(lane, -1) for lane in segment["lanes"]]
            if len(lanes) < 2 or -1 in lanes:
                raise LayoutError(f"{cell.source}: route of {net} needs two lanes of the stick")
            for index in lanes:
                terminal = _terminal(terminals, net, index, y)
                if terminal is None and (net, index) in jumpers:
                    terminal = Terminal(net, index, y - dims.mcon, y + dims.mcon, "jumper")
                    terminals.append(terminal)
                if terminal is None:
                    raise LayoutError(f"{cell.source}: {net} has nothing at lane {index} to reach track {track}")
                terminal.cover(y - dims.mcon, y + dims.mcon)
                x = row.lane_x(index)
                layout.add("viali", x - dims.mcon, y - dims.mcon, x + dims.mcon, y + dims.mcon, net)
            x0, x1 = row.lane_x(min(lanes)) - dims.wire[0], row.lane_x(max(lanes)) + dims.wire[0]
            grow = max(0.0, dims.wire_length - (x1 - x0)) / 2
            x0, x1 = _snap(x0 - grow, -1), _snap(x1 + grow, 1)
            layout.add("metal1", x0, y - dims.wire[1], x1, y + dims.wire[1], net)

    _pins(layout, cell, terminals, spec.get("pins", {}), mapping)
    for terminal in terminals:
        x = row.lane_x(terminal.lane)
        layout.add("locali", x - dims.bar, terminal.low, x + dims.bar, terminal.high, terminal.net)
    # Neighbouring bars of one net would leave a notch, so they are bridged.
    for first in terminals:
        for second in terminals:
            if first.net == second.net and second.lane == first.lane + 1:
                low, high = max(first.low, second.low), min(first.high, second.high)
                if high > low:
                    layout.add("locali", row.lane_x(first.lane) - dims.bar, low,
                               row.lane_x(second.lane) + dims.bar, high, first.net)

    layout.labels.sort(key=lambda label: label[3])
    return layout


def _pads_clash(dims, lanes_apart, rise):
    """Two poly pads nearer than poly.2, measured corner to corner as the kit does."""
    across = max(0.0, abs(lanes_apart) * row.LANE - 2 * dims.pad_poly[0])
    along = max(0.0, abs(rise) - 2 * dims.pad_poly[1])
    return math.hypot(across, along) < dims.poly_space - SLACK


def _gate_at(strips, index):
    lane = strips["n"][index]
    return lane if lane.kind == "gate" else strips["p"][index]


def _snap(value, direction):
    """value on the 5 nm grid, rounded away from the shape's centre."""
    steps = value / UNIT
    steps = math.ceil(steps - 1e-6) if direction > 0 else math.floor(steps + 1e-6)
    return round(steps * UNIT, 4)


def _up(value):
    return _snap(value, 1)


def _strip(key, height):
    if key == "n":
        return row.NSTRIP[0], round(row.NSTRIP[0] + height, 4)
    return round(row.PSTRIP[1] - height, 4), row.PSTRIP[1]


def _licons(key, height, dims):
    low, high = _strip(key, height)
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


def _terminal(terminals, net, lane, y):
    found = [terminal for terminal in terminals if terminal.net == net and terminal.lane == lane]
    if not found:
        return None
    return min(found, key=lambda terminal: 0 if terminal.low <= y <= terminal.high
               else min(abs(terminal.low - y), abs(terminal.high - y)))


# PINS
# A pin needs two crossings of a free track with the vertical grid, each
# under its own li1 and clear of other nets' met1, so that the router has two
# access points. A bar that covers fewer is stretched along its lane.

def _pins(layout, cell, terminals, chosen, mapping):
    dims = layout.dims
    for port in cell.inputs + cell.outputs:
        bars = [terminal for terminal in terminals
                if terminal.net == port and row.on_grid(row.lane_x(terminal.lane))]
        if port in chosen:
            lane, track = chosen[port]
            index = mapping.get(lane, -1)
            if not any(bar.lane == index for bar in bars):
                raise LayoutError(f"{cell.source}: pin {port} has nothing at lane {lane} on the grid")
            if not _stretch(layout, terminals, port, index, track):
                raise LayoutError(f"{cell.source}: pin {port} cannot reach track {track} at lane {lane}")
        spots = _access(layout, terminals, port, bars)
        while len(spots) < 2:
            options = []
            for bar in bars:
                for track in row.FREE_TRACKS:
                    y = row.track_y(track)
                    if (bar.lane, track) in spots or not _metal_free(layout, port, bar.lane, track):
                        continue
                    length = max(0.0, y + dims.mcon - bar.high, bar.low - (y - dims.mcon))
                    options.append((length, bar.lane, track))
            for _, lane, track in sorted(options):
                if _stretch(layout, terminals, port, lane, track):
                    break
            else:
                raise LayoutError(f"{cell.source}: pin {port} has {len(spots)} access point(s) "
                                  f"and no bar can reach another free track crossing")
            spots = _access(layout, terminals, port, bars)
        if port in chosen:
            first = (mapping[chosen[port][0]], chosen[port][1])
            if first not in spots:
                raise LayoutError(f"{cell.source}: pin {port} at lane {chosen[port][0]} and track "
                                  f"{chosen[port][1]} is no free crossing")
            spots.remove(first)
            spots.insert(0, first)
        lane, track = spots[0]
        x, y = row.lane_x(lane), row.track_y(track)
        use = "input" if port in cell.inputs else "output"
        box = rect("locali", x - dims.mcon, y - dims.mcon, x + dims.mcon, y + dims.mcon)
        layout.labels.append((port, "locali", box, cell.ports.index(port) + 1, use, "signal"))
        layout.pins[port] = spots


def _access(layout, terminals, port, bars):
    dims = layout.dims
    spots = []
    for bar in sorted(bars, key=lambda bar: bar.lane):
        for track in row.FREE_TRACKS:
            y = row.track_y(track)
            if bar.low <= y - dims.mcon + SLACK and bar.high >= y + dims.mcon - SLACK \
                    and _metal_free(layout, port, bar.lane, track):
                spots.append((bar.lane, track))
    return spots


def _metal_free(layout, port, lane, track):
    """No via and no met1 of another net near a router's landing at the crossing."""
    dims = layout.dims
    x, y = row.lane_x(lane), row.track_y(track)
    for shape in layout.shapes:
        if shape.layer == "viali" and shape.x0 <= units(x) <= shape.x1 and shape.y0 <= units(y) <= shape.y1:
            return False
    landing = rect("metal1", x - dims.wire[0], y - dims.wire[1], x + dims.wire[0], y + dims.wire[1], port)
    return all(shape.net == port or distance(landing, shape) >= units(dims.metal_space) - SLACK
               for shape in layout.shapes if shape.layer == "metal1")


def _stretch(layout, terminals, port, lane, track):
    """Stretch the port's bar at lane over track, if it stays li.3 from every other net."""
    dims = layout.dims
    y = row.track_y(track)
    bar = _terminal(terminals, port, lane, y)
    low, high = min(bar.low, y - dims.mcon), max(bar.high, y + dims.mcon)
    x = row.lane_x(lane)
    grown = rect("locali", x - dims.bar, low, x + dims.bar, high, port)
    others = [rect("locali", row.lane_x(other.lane) - dims.bar, other.low,
                   row.lane_x(other.lane) + dims.bar, other.high, other.net)
              for other in terminals if other.net != port]
    others += [shape for shape in layout.shapes if shape.layer == "locali" and shape.net != port]
    if any(_li_clash(dims, grown, other) for other in others):
        return False
    bar.cover(low, high)
    return True


def _li_clash(dims, first, second):
    """Two li1 shapes nearer than li.3, measured corner to corner as the kit does."""
    return distance(first, second) < units(dims.li_space) - SLACK


def _draw_plain(cell, rules, dims):
    """Tap and fill cells: rails, wells and, for the tap, the two ties."""
    sites = cell.sites or 1
    layout = Layout(cell.name, round(sites * row.SITE_WIDTH, 4), dims=dims)
    _frame(layout, cell)
    if cell.kind == "tap":
        x0, x1 = row.EDGE_CLEARANCE, layout.width - row.EDGE_CLEARANCE
        if x1 - x0 < rules["licon.1"] + 2 * rules["licon.5a"] - SLACK:
            raise LayoutError(f"{cell.source}: tap cell too narrow for a tap")
        x = layout.width / 2
        tie = row.tap_height(rules)
        for layer, contact, net, low in (
                ("psd", "psc", "VGND", row.NSTRIP[0]),
                ("nsd", "nsc", "VPWR", row.PSTRIP[1] - tie)):
            layout.add(layer, x0, low, x1, low + tie, net)
            y = low + tie / 2
            layout.add(contact, x - dims.half, y - dims.half, x + dims.half, y + dims.half, net)
            rail = RAILS[net]
            layout.add("locali", x - dims.bar, min(rail, y - dims.half - dims.li_end), x + dims.bar,
                       max(rail, y + dims.half + dims.li_end), net)
    layout.labels.sort(key=lambda label: label[3])
    return layout
