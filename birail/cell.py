import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from birail import row

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
BULK = {"nfet": "VNB", "pfet": "VPB"}
GRID = 0.01
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")

TOP_KEYS = {"cell", "short", "kind", "ports", "inputs", "outputs", "function", "legal",
            "precharge", "sites", "device", "pair", "layout", "bench"}
DEVICE_KEYS = {"name", "type", "drain", "gate", "source", "seed", "optimised"}
PAIR_KEYS = {"true", "false"}


class CellError(Exception):
    pass


@dataclass
class Device:
    name: str
    type: str
    drain: str
    gate: str
    source: str
    seed: float
    optimised: float | None = None

    @property
    def width(self):
        return self.optimised if self.optimised is not None else self.seed

    @property
    def bulk(self):
        return BULK[self.type]

    @property
    def model(self):
        return MODELS[self.type]


@dataclass
class Cell:
    name: str
    short: str
    kind: str
    ports: list
    inputs: list
    outputs: list
    function: dict
    devices: list
    pairs: list
    layout: dict
    source: Path
    legal: str = ""
    precharge: str = ""
    sites: int = 0
    bench: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise CellError(f"{self.source}: no device {name!r}")

    def width(self, device):
        return self.widths.get(device.name, device.width)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.bulk))
        return found

    def fold(self, device):
        # the layout package reads descriptions, so it is imported here
        from birail.layout import stick
        try:
            return stick.fold(self, device)
        except stick.StickError as error:
            raise CellError(f"{self.source}: {error}") from None

    def fingers(self, device):
        return fingers(self.width(device), *self.fold(device))


def fingers(width, placements=1, even=False, maximum=row.FINGER_MAX):
    """Finger widths of a device placed `placements` times in its strip.

    The count at each placement is the least one of the placement's parity
    whose fingers fit the maximum: odd between its drain and source, even
    between two contacts of one net.
    """
    per = math.ceil(round(width / (placements * maximum), 9))
    if per % 2 != (0 if even else 1):
        per += 1
    count = per * placements
    steps = round(width / 0.005)
    base, extra = divmod(steps, count)
    return [round((base + (1 if index < extra else 0)) * 0.005, 4) for index in range(count)]


def _fail(source, message):
    raise CellError(f"{source}: {message}")


def _width(source, device, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(source, f"device {device}: {key} width is not a number")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        _fail(source, f"device {device}: {key} width {value} um is off the {GRID} um grid")
    return round(float(value), 4)


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path}: description missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"{path}: not a readable description ({error})") from None
    return parse(data, path)


def parse(data, source="<description>"):
    unknown = set(data) - TOP_KEYS
    if unknown:
        _fail(source, f"unknown keys {sorted(unknown)}")
    for key in ("cell", "short", "kind", "ports"):
        if key not in data:
            _fail(source, f"missing key {key!r}")
    kind = data["kind"]
    if kind not in ("precharge", "static", "tap", "fill"):
        _fail(source, f"unknown kind {kind!r}")
    ports = list(data["ports"])
    for port in ports:
        if not isinstance(port, str) or not NAME.match(port):
            _fail(source, f"bad port name {port!r}")
    if len(set(ports)) != len(ports):
        _fail(source, "a port is listed twice")

    devices = []
    for entry in data.get("device", []):
        unknown = set(entry) - DEVICE_KEYS
        if unknown:
            _fail(source, f"device {entry.get('name')}: unknown keys {sorted(unknown)}")
        for key in ("name", "type", "drain", "gate", "source", "seed"):
            if key not in entry:
                _fail(source, f"device {entry.get('name')}: missing key {key!r}")
        name = entry["name"]
        if entry["type"] not in MODELS:
            _fail(source, f"device {name}: type {entry['type']!r} is neither nfet nor pfet")
        for key in ("name", "drain", "gate", "source"):
            if not isinstance(entry[key], str) or not NAME.match(entry[key]):
                _fail(source, f"device {name}: bad {key} {entry[key]!r}")
        optimised = entry.get("optimised")
        devices.append(Device(
            name, entry["type"], entry["drain"], entry["gate"], entry["source"],
            _width(source, name, "seed", entry["seed"]),
            None if optimised is None else _width(source, name, "optimised", optimised)))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        _fail(source, "a device name is used twice")

    cell = Cell(
        name=data["cell"], short=data["short"], kind=kind, ports=ports,
        inputs=list(data.get("inputs", [])), outputs=list(data.get("outputs", [])),
        function=dict(data.get("function", {})), devices=devices,
        pairs=[], layout=dict(data.get("layout", {})), source=Path(source),
        legal=data.get("legal", ""), precharge=data.get("precharge", ""),
        sites=int(data.get("sites", 0)), bench=dict(data.get("bench", {})))

    for entry in data.get("pair", []):
        if set(entry) != PAIR_KEYS:
            _fail(source, f"pair {entry}: needs exactly the keys true and false")
        first, second = cell.device(entry["true"]), cell.device(entry["false"])
        if first.type != second.type:
            _fail(source, f"pair {first.name}/{second.name} mixes nfet and pfet")
        if first.seed != second.seed or first.optimised != second.optimised:
            _fail(source, f"pair {first.name}/{second.name} has unequal widths")
        cell.pairs.append((first.name, second.name))
    paired = [name for pair in cell.pairs for name in pair]
    if len(set(paired)) != len(paired):
        _fail(source, "a device is in two pairs")

    check(cell)
    return cell


def check(cell):
    source = cell.source
    for port in cell.inputs + cell.outputs:
        if port not in cell.ports:
            _fail(source, f"pin {port} is not a port")
    for supply in ("VPWR", "VGND"):
        if supply not in cell.ports:
            _fail(source, f"port {supply} missing")
    if cell.kind in ("precharge", "static") and not cell.devices:
        _fail(source, "a logic cell without devices")
    for output in cell.outputs:
        if output not in cell.function:
            _fail(source, f"output {output} has no function")
    for device in cell.devices:
        if device.drain == device.source:
            _fail(source, f"device {device.name}: drain and source are both {device.drain}")
        if device.bulk not in cell.ports:
            _fail(source, f"device {device.name}: bulk port {device.bulk} missing")
        for net in (device.drain, device.source):
            if net in cell.inputs:
                _fail(source, f"device {device.name}: input {net} drives a diffusion")
    for fault in finger_faults(cell):
        _fail(source, fault)
    # A net with one terminal is legal: it is a stub, not an error.
    return cell


def finger_faults(cell):
    """Fingers under the model floor, at the cell's current widths."""
    faults = []
    for device in cell.devices:
        placements, even, _ = cell.fold(device)
        found = cell.fingers(device)
        if min(found) < row.FINGER_MIN - 1e-9:
            sides = "one net" if even else "its drain and source"
            faults.append(f"device {device.name}: {cell.width(device)} um in {len(found)} fingers "
                          f"at {placements} placement(s) between {sides} gives fingers of "
                          f"{min(found)} um, under the {row.FINGER_MIN} um model floor")
    return faults


def load(name):
    """A description by short name (and2) or path."""
    path = Path(name)
    if not path.suffix:
        path = CELLS / f"{name}.toml"
    return read(path)


def library():
    return [read(path) for path in sorted(CELLS.glob("*.toml"))]
