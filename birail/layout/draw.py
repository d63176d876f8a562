"""Shapes of a cell, from its description, the rule table and the row."""

import copy
import math
from dataclasses import dataclass, field

from birail import cell as cells, row
from birail.layout import stick
from birail.layout.geometry import Rect, distance, microns, rect, spacing_faults, units

GAP_PAD_TRACK = 4
RAILS = {"VGND": 0.0, "VPWR": row.HEIGHT}


class Dims:
    """Drawn sizes, each from the rule it rests on."""

    def __init__(self, rules):
        contact = rules["licon.1"] / 2
        self.half = contact                                            # half a licon
        self.mcon = rules["ct.1"] / 2
        self.pad_poly = (contact + rules["licon.8"], contact + rules["licon.8a"])
        self.pad_li = contact + rules["li.5"]                          # half height of a pad's li1
        self.li_end = rules["li.5"]
        self.wire = (self.mcon + rules["m1.5"], self.mcon + rules["m1.4"])
        self.diff_end = contact + rules["licon.5a"]
        self.gate = rules["poly.1a"] / 2
        self.gate_reach = self.gate + rules["poly.7"]
        self.licon_pitch = rules["licon.1"] + rules["licon.2"]
        self.licon_edge = rules["licon.5c"]
        self.endcap = rules["poly.8"]
        self.pad_to_diff = rules["licon.14"]
        self.poly_to_diff = rules["poly.4"]
        self.spaces = {"locali": rules["li.3"], "metal1": rules["m1.2"], "poly": rules["poly.2"],
                       "ndiff": rules["difftap.3"], "pdiff": rules["difftap.3"],
                       "viali": rules["ct.2"], "licon": rules["licon.2"]}
        if row.LANE - self.gate - contact < rules["licon.11"] - 1e-9:
            raise LayoutError("lanes too close for a diffusion contact beside a gate (licon.11)")
        if round(row.GATE_LENGTH, 4) != rules["poly.1a"]:
            raise LayoutError("the row's gate length differs from poly.1a")


class LayoutError(Exception):
    pass


@dataclass
class Terminal:
    """A vertical li bar of one net at one lane."""
    net: str
    lane: int
    low: float
    high: float
    kind: str            # "contact", "pad"
    strip: str = ""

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
    pins: dict = field(default_factory=dict)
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
    d = layout.dims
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
            layout.add("viali", x - d.mcon, y - d.mcon, x + d.mcon, y + d.mcon, net)
    for net, layer, y, column, use in (("VGND", "metal1", 0.0, 0, "ground"), ("VPWR", "metal1", top, 0, "power"),
                                       ("VNB", "pwell", d.half, 1, "ground"), ("VPB", "nwell", top, 1, "power")):
        x = row.grid_x(min(column, _sites(width) - 1))
        if net in cell.ports:
            layout.labels.append((net, layer, rect(layer, x - d.half, y - d.half, x + d.half, y + d.half),
                                  cell.ports.index(net) + 1, "bidirectional", use))
    layout.properties.update({
        "LEFsite": row.SITE,
        "LEFclass": "CORE WELLTAP" if cell.kind == "tap" else "CORE",
        "LEFsymmetry": "Y",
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
    d = Dims(rules)
    if cell.kind in ("tap", "fill"):
        return _draw_plain(cell, rules, d)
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
        faults += stick.check(strips[key], placed, key)
        stick.heights(strips[key])
    missing = [name for name in placed if not any(l.device == name for l in strips[placed[name].strip])]
    if missing:
        faults.append(f"devices not in the stick order: {', '.join(missing)}")
    if faults:
        raise LayoutError(f"{cell.source}: " + "; ".join(faults))

    count = len(strips["n"])
    last = max(i for i in range(count) if strips["n"][i].kind != "empty" or strips["p"][i].kind != "empty")
    width = max(_sites(row.lane_x(last) + d.diff_end + row.EDGE_CLEARANCE), cell.sites) * row.SITE_WIDTH
    layout = Layout(cell.name, round(width, 4), dims=d)
    layout.lanes = strips
    _frame(layout, cell)

    terminals = []
    pad_track = {name: track for name, track in spec.get("pads", {}).items()}
    for name in pad_track:
        if name not in placed:
            raise LayoutError(f"{cell.source}: pad given for unknown device {name}")

    # DIFFUSION
    for key, layer in (("n", "ndiff"), ("p", "pdiff")):
        for first, last_lane in stick.runs(strips[key]):
            for index in range(first, last_lane + 1):
                lane = strips[key][index]
                x = row.lane_x(index)
                reach = d.gate_reach if lane.kind == "gate" else d.diff_end
                low, high = _strip(key, lane.height)
                layout.add(layer, x - reach, low, x + reach, high, f"{key}run{lane.run}")

    # CONTACTS
    for key in ("n", "p"):
        for index, lane in enumerate(strips[key]):
            if lane.kind != "contact":
                continue
            x = row.lane_x(index)
            squares = _licons(key, lane.height, d)
            if not squares:
                raise LayoutError(f"{cell.source}: no room for a contact at {key} lane {index}")
            for y in squares:
                layout.add("ndc" if key == "n" else "pdc", x - d.half, y - d.half, x + d.half, y + d.half, lane.net)
            low, high = min(squares) - d.half - d.li_end, max(squares) + d.half + d.li_end
            term = Terminal(lane.net, index, low, high, "contact", key)
            if lane.net in RAILS:
                rail = RAILS[lane.net]
                if (key == "n") != (lane.net == "VGND"):
                    raise LayoutError(f"{cell.source}: {lane.net} contact in the {key} strip")
                term.cover(rail, rail)
            terminals.append(term)

    # CROSSINGS
    by_lane = {}
    for term in terminals:
        by_lane.setdefault(term.lane, []).append(term)
    for index, terms in by_lane.items():
        if len(terms) == 2 and terms[0].net == terms[1].net and terms[0].net not in RAILS:
            terms[0].cover(terms[1].low, terms[1].high)
            terminals.remove(terms[1])

    # GATES AND PADS
    for index in range(count):
        n, p = strips["n"][index], strips["p"][index]
        gates = [lane for lane in (n, p) if lane.kind == "gate"]
        if not gates:
            continue
        if len(gates) == 2 and n.net != p.net:
            raise LayoutError(f"{cell.source}: lane {index} holds gates of {n.net} and {p.net}")
        tracks = {pad_track[lane.device] for lane in gates if lane.device in pad_track}
        if len(tracks) > 1:
            raise LayoutError(f"{cell.source}: lane {index} has two pad heights")
        track = tracks.pop() if tracks else GAP_PAD_TRACK
        pad = row.track_y(track)
        x = row.lane_x(index)
        low = high = pad
        for lane, key in ((n, "n"), (p, "p")):
            if lane.kind != "gate":
                continue
            d_low, d_high = _strip(key, lane.height)
            low = min(low, d_low - d.endcap)
            high = max(high, d_high + d.endcap)
            if key == "n":
                if pad - d.half < d_high + d.pad_to_diff - 1e-9:
                    raise LayoutError(f"{cell.source}: pad of {lane.device} too near its diffusion")
            else:
                if pad + d.half > d_low - d.pad_to_diff + 1e-9:
                    raise LayoutError(f"{cell.source}: pad of {lane.device} too near its diffusion")
        for key in ("n", "p"):
            other = strips[key]
            if other[index].kind == "gate":
                continue
            s_low, s_high = row.NSTRIP if key == "n" else row.PSTRIP
            overlaps = pad + d.pad_poly[1] > s_low - d.poly_to_diff and pad - d.pad_poly[1] < s_high + d.poly_to_diff
            near = [other[i] for i in range(max(0, index - 1), min(count, index + 2))]
            if overlaps and any(lane.kind != "empty" for lane in near):
                raise LayoutError(f"{cell.source}: pad at lane {index} lies on {key} diffusion")
        net = gates[0].net
        layout.add("poly", x - d.gate, low, x + d.gate, high, f"poly{index}")
        layout.add("poly", x - d.pad_poly[0], pad - d.pad_poly[1], x + d.pad_poly[0], pad + d.pad_poly[1],
                   f"poly{index}")
        layout.add("pc", x - d.half, pad - d.half, x + d.half, pad + d.half, net)
        term = Terminal(net, index, pad - d.pad_li, pad + d.pad_li, "pad")
        if net in RAILS:
            term.cover(RAILS[net], RAILS[net])
        terminals.append(term)

    # FINGERS OF ONE DEVICE ON ONE PAD HEIGHT
    pads = sorted((t for t in terminals if t.kind == "pad"), key=lambda t: t.lane)
    for first, second in zip(pads, pads[1:]):
        a = strips["n"][first.lane] if strips["n"][first.lane].kind == "gate" else strips["p"][first.lane]
        b = strips["n"][second.lane] if strips["n"][second.lane].kind == "gate" else strips["p"][second.lane]
        if a.device == b.device and second.lane - first.lane == 2:
            y = (first.low + first.high) / 2
            layout.add("locali", row.lane_x(first.lane) - d.half, y - d.half,
                       row.lane_x(second.lane) + d.half, y + d.half, a.net)

    # MET1 ROUTES
    for net, segments in spec.get("route", {}).items():
        for segment in segments:
            track = segment["track"]
            if track not in row.FREE_TRACKS:
                raise LayoutError(f"{cell.source}: {net} on track {track}, not a free track")
            y = row.track_y(track)
            lanes = [mapping.get(k, -1) for k in segment["lanes"]]
            if len(lanes) < 2 or -1 in lanes:
                raise LayoutError(f"{cell.source}: route of {net} needs two lanes of the stick")
            for index in lanes:
                term = _terminal(terminals, net, index, y)
                if term is None:
                    raise LayoutError(f"{cell.source}: {net} has nothing at lane {index} to reach track {track}")
                term.cover(y - d.mcon, y + d.mcon)
                x = row.lane_x(index)
                layout.add("viali", x - d.mcon, y - d.mcon, x + d.mcon, y + d.mcon, net)
            x0, x1 = row.lane_x(min(lanes)), row.lane_x(max(lanes))
            layout.add("metal1", x0 - d.wire[0], y - d.wire[1], x1 + d.wire[0], y + d.wire[1], net)

    _pins(layout, cell, terminals, spec.get("pins", {}), mapping)
    for term in terminals:
        x = row.lane_x(term.lane)
        layout.add("locali", x - d.half, term.low, x + d.half, term.high, term.net)
    # Neighbouring bars of one net would leave a notch, so they are bridged.
    for first in terminals:
        for second in terminals:
            if first.net == second.net and second.lane == first.lane + 1:
                low, high = max(first.low, second.low), min(first.high, second.high)
                if high > low:
                    layout.add("locali", row.lane_x(first.lane) - d.half, low,
                               row.lane_x(second.lane) + d.half, high, first.net)

    layout.labels.sort(key=lambda label: label[3])
    faults = check(layout)
    if faults:
        raise LayoutError(f"{cell.source}: " + "; ".join(faults[:12]))
    return layout


def _strip(key, height):
    if key == "n":
        return row.NSTRIP[0], round(row.NSTRIP[0] + height, 4)
    return round(row.PSTRIP[1] - height, 4), row.PSTRIP[1]


def _licons(key, height, d):
    low, high = _strip(key, height)
    squares = []
    if key == "n":
        top = high - d.licon_edge
        y = low + d.licon_edge + d.half
        while y + d.half <= top + 1e-9:
            squares.append(round(y, 4))
            y += d.licon_pitch
    else:
        bottom = low + d.licon_edge
        y = high - d.licon_edge - d.half
        while y - d.half >= bottom - 1e-9:
            squares.append(round(y, 4))
            y -= d.licon_pitch
    return squares


def _terminal(terminals, net, lane, y):
    found = [t for t in terminals if t.net == net and t.lane == lane]
    if not found:
        return None
    return min(found, key=lambda t: 0 if t.low <= y <= t.high else min(abs(t.low - y), abs(t.high - y)))


def _pins(layout, cell, terminals, chosen, mapping):
    d = layout.dims
    order = (4, 3, 5, 2, 6, 1, 7)
    metal = [s for s in layout.shapes if s.layer == "metal1"]
    for port in cell.inputs + cell.outputs:
        candidates = []
        if port in chosen:
            lane, track = chosen[port]
            term = _terminal(terminals, port, mapping.get(lane, -1), row.track_y(track))
            if term is None:
                raise LayoutError(f"{cell.source}: pin {port} has nothing at lane {lane}")
            y = row.track_y(track)
            term.cover(y - d.mcon, y + d.mcon)
            candidates = [(mapping[lane], track)]
        else:
            for term in terminals:
                if term.net == port and row.on_grid(row.lane_x(term.lane)):
                    candidates += [(term.lane, track) for track in order]
        spot = None
        for lane, track in candidates:
            x, y = row.lane_x(lane), row.track_y(track)
            covered = any(t.net == port and t.lane == lane and t.low <= y - d.mcon and t.high >= y + d.mcon
                          for t in terminals)
            if not covered or not row.on_grid(x):
                continue
            if any(v.layer == "viali" and v.x0 <= units(x) <= v.x1 and v.y0 <= units(y) <= v.y1
                   for v in layout.shapes):
                continue
            access = rect("metal1", x - d.wire[0], y - d.wire[1], x + d.wire[0], y + d.wire[1], port)
            if all(s.net == port or distance(access, s) >= units(d.spaces["metal1"]) for s in metal):
                spot = (lane, track, x, y)
                break
        if spot is None:
            raise LayoutError(f"{cell.source}: pin {port} covers no free track crossing of the grid")
        lane, track, x, y = spot
        use = "input" if port in cell.inputs else "output"
        layout.labels.append((port, "locali", rect("locali", x - d.mcon, y - d.mcon, x + d.mcon, y + d.mcon),
                              cell.ports.index(port) + 1, use, "signal"))
        layout.pins[port] = (lane, track)


def _groups(shapes):
    """Shapes of one layer joined where they touch or overlap."""
    parent = list(range(len(shapes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    order = sorted(range(len(shapes)), key=lambda i: shapes[i].x0)
    for position, i in enumerate(order):
        a = shapes[i]
        for j in order[position + 1:]:
            b = shapes[j]
            if b.x0 > a.x1:
                break
            if b.x0 <= a.x1 and a.x0 <= b.x1 and b.y0 <= a.y1 and a.y0 <= b.y1:
                parent[find(i)] = find(j)
    return [find(i) for i in range(len(shapes))]


def _notches(shapes, groups, layer, space):
    """Parts of one polygon that face each other across a gap under the spacing."""
    limit = units(space)
    members = {}
    for shape, group in zip(shapes, groups):
        members.setdefault(group, []).append(shape)
    faults = []
    for items in members.values():
        for index, a in enumerate(items):
            for b in items[index + 1:]:
                gap = distance(a, b)
                if gap == 0 or gap >= limit:
                    continue
                gx = _between(a.x0, a.x1, b.x0, b.x1)
                gy = _between(a.y0, a.y1, b.y0, b.y1)
                points = [(gx[0] + (gx[1] - gx[0]) * i / 4, gy[0] + (gy[1] - gy[0]) * j / 4)
                          for i in range(1, 4) for j in range(1, 4)]
                if not all(any(s.x0 <= px <= s.x1 and s.y0 <= py <= s.y1 for s in items) for px, py in points):
                    faults.append(f"{layer} notch {microns(gap)} um under {space} at {a.um()} and {b.um()}")
    return faults


def _between(a0, a1, b0, b1):
    if a1 <= b0:
        return a1, b0
    if b1 <= a0:
        return b1, a0
    return max(a0, b0), min(a1, b1)


def check(layout):
    """Spacing between separate shapes, and nets that touch on one layer."""
    faults = []
    layers = {}
    for shape in layout.shapes:
        layer = shape.layer
        if layer in ("ndc", "pdc", "pc"):
            layer = "licon"
        layers.setdefault(layer, []).append(shape)
    for layer, space in layout.dims.spaces.items():
        shapes = layers.get(layer, [])
        groups = _groups(shapes)
        tagged = [Rect(s.layer, s.x0, s.y0, s.x1, s.y1, f"g{g}") for s, g in zip(shapes, groups)]
        for first, second, gap in spacing_faults(tagged, tagged[0].layer if tagged else layer, space):
            a, b = first.um(), second.um()
            faults.append(f"{layer} spacing {gap} um under {space} between {a} and {b}")
        faults += _notches(shapes, groups, layer, space)
        if layer in ("locali", "metal1"):
            nets = {}
            for shape, group in zip(shapes, groups):
                if shape.net:
                    nets.setdefault(group, set()).add(shape.net)
            for group, names in nets.items():
                if len(names) > 1:
                    faults.append(f"{layer} shorts {', '.join(sorted(names))}")
    width = units(layout.width)
    for shape in layout.shapes:
        if shape.layer in ("locali", "metal1") and shape.net not in RAILS:
            limit = units(layout.dims.spaces[shape.layer] / 2)
            if shape.x0 < limit or shape.x1 > width - limit:
                faults.append(f"{shape.layer} of {shape.net} too near the cell edge at {shape.um()}")
    return faults


def _draw_plain(cell, rules, d):
    """Tap and fill cells: rails, wells and, for the tap, the two ties."""
    sites = cell.sites or 1
    layout = Layout(cell.name, round(sites * row.SITE_WIDTH, 4), dims=d)
    _frame(layout, cell)
    if cell.kind == "tap":
        x0, x1 = row.EDGE_CLEARANCE, layout.width - row.EDGE_CLEARANCE
        if x1 - x0 < rules["licon.1"] + 2 * rules["licon.5a"] - 1e-9:
            raise LayoutError(f"{cell.source}: tap cell too narrow for a tap")
        x = layout.width / 2
        tie = rules["licon.1"] + 2 * rules["licon.7"]
        for layer, contact, net, low in (
                ("psd", "psc", "VGND", row.NSTRIP[0]),
                ("nsd", "nsc", "VPWR", row.PSTRIP[1] - tie)):
            layout.add(layer, x0, low, x1, low + tie, net)
            y = low + tie / 2
            layout.add(contact, x - d.half, y - d.half, x + d.half, y + d.half, net)
            rail = RAILS[net]
            layout.add("locali", x - d.half, min(rail, y - d.half - d.li_end), x + d.half,
                       max(rail, y + d.half + d.li_end), net)
    layout.labels.sort(key=lambda label: label[3])
    faults = check(layout)
    if faults:
        raise LayoutError(f"{cell.source}: " + "; ".join(faults))
    return layout
