import copy
import math
from dataclasses import dataclass, field

from birail import cell as cells, row
from birail.layout import pads, stick, wiring
from birail.layout.dims import SLACK, Dims, LayoutError
from birail.layout.geometry import rect
from birail.layout.wiring import RAILS

# LEF classes by the kind of the description; every row cell may be flipped in x
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}
SYMMETRY = "X Y"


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
    placed = _devices(cell)
    spec = cell.layout
    strips, mapping = _place(cell, placed, dims)

    count = len(strips["n"])
    last = max(index for index in range(count)
               if strips["n"][index].kind != "empty" or strips["p"][index].kind != "empty")
    # a jumper on an empty lane keeps half li.3 from the edge, so that two cells abut
    jumper_lanes = [mapping.get(lane, -1) for lanes in spec.get("jumpers", {}).values() for lane in lanes]
    reach = max([row.lane_x(last) + dims.diff_end + row.EDGE_CLEARANCE]
                + [row.lane_x(lane) + dims.bar + dims.li_space / 2 for lane in jumper_lanes if lane >= 0])
    width = max(_sites(reach), cell.sites) * row.SITE_WIDTH
    layout = Layout(cell.name, round(width, 4), dims=dims)
    layout.lanes = strips
    _frame(layout, cell)

    pad_track = dict(spec.get("pads", {}))
    for name in pad_track:
        if name not in placed:
            raise LayoutError(f"{cell.source}: pad given for unknown device {name}")
    wiring.diffusion(layout, strips)
    terminals = wiring.contacts(layout, strips, cell.source)
    pads.gates(layout, strips, terminals, pad_track, cell.source)
    pads.finger_straps(layout, strips, terminals)
    jumpers = wiring.jumpers(spec, strips, terminals, mapping, cell.source)
    wiring.routes(layout, spec, terminals, jumpers, mapping, cell.source)
    pads.pins(layout, cell, terminals, spec.get("pins", {}), mapping)
    wiring.check_jumpers(layout, terminals, cell.source)
    wiring.li_bars(layout, terminals)
    layout.labels.sort(key=lambda label: label[3])
    return layout


def _place(cell, placed, dims):
    """Lanes of both strips after folding, checked, with their diffusion heights."""
    spec = cell.layout
    for key in ("n", "p"):
        if key not in spec:
            raise LayoutError(f"{cell.source}: layout has no {key} strip")
    try:
        strips = {key: stick.parse(spec[key], placed, key) for key in ("n", "p")}
        fingers = {name: cell.fingers(cell.device(name)) for name in placed}
        strips, mapping = stick.expand(strips, lambda name: fingers[name], placed)
    except stick.StickError as error:
        raise LayoutError(f"{cell.source}: {error}") from None
    except cells.CellError as error:
        raise LayoutError(str(error)) from None
    faults = cells.finger_faults(cell)
    if faults:
        raise LayoutError(f"{cell.source}: " + "; ".join(faults))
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
    return strips, mapping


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
