import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from birail import row
from birail.layout.draw import CLASSES, SYMMETRY, Dims
from birail.layout.geometry import UNIT, distance, rect

ROOT = Path(__file__).resolve().parent.parent
SITE_LEF = ROOT / "lef" / "birail_site.lef"
TECH_LEF = Path("platforms") / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"      # under $FLOW_HOME
TIMEOUT = 120


SCRIPT = """\
read_lef {tech}
read_lef {site}
{reads}
set db [ord::get_db]
puts "birail dbu [[$db getTech] getDbUnitsPerMicron]"
foreach lib [$db getLibs] {{
  foreach master [$lib getMasters] {{
    set name [$master getName]
    set site [$master getSite]
    set site [expr {{$site eq "NULL" ? "-" : [$site getName]}}]
    puts "birail master $name [$master getType] [$master getSymmetryX] [$master getSymmetryY]\
 [$master getSymmetryR90] [$master getWidth] [$master getHeight] $site"
    foreach term [$master getMTerms] {{
      puts "birail pin $name [$term getName] [$term getSigType] [$term getIoType]"
      foreach pin [$term getMPins] {{
        foreach box [$pin getGeometry] {{
          puts "birail box $name [$term getName] [[$box getTechLayer] getName]\
 [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }}
      }}
    }}
    foreach box [$master getObstructions] {{
      puts "birail obs $name [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }}
  }}
}}
puts "birail done"
"""


class LefError(Exception):
    pass


@dataclass
class Pin:
    use: str
    direction: str
    boxes: list = field(default_factory=list)       # (layer, x0, y0, x1, y1) in um


@dataclass
class Master:
    name: str
    kind: str
    symmetry: tuple
    width: float
    height: float
    site: str
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


def tech_lef():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise LefError("FLOW_HOME is not set, so the sky130hs technology LEF cannot be found")
    path = Path(flow) / TECH_LEF
    if not path.is_file():
        raise LefError(f"{path}: technology LEF missing")
    return path


def read(lefs, tech=None, site=SITE_LEF):
    """Masters of the LEF files as OpenROAD reads them after the technology
    and site LEF. Any warning or error of OpenROAD fails the read."""
    tech = Path(tech) if tech else tech_lef()
    paths = [Path(site)] + [Path(path) for path in lefs]
    for path in [tech] + paths:
        if not path.is_file():
            raise LefError(f"{path}: LEF missing")
    openroad = shutil.which("openroad")
    if openroad is None:
        raise LefError("openroad is not on PATH")
    script = SCRIPT.format(tech=_tcl(tech), site=_tcl(paths[0]),
                           reads="\n".join(f"read_lef {_tcl(path)}" for path in paths[1:]))
    with tempfile.TemporaryDirectory(prefix="birail-lef-") as folder:
        (Path(folder) / "read.tcl").write_text(script)
        try:
            result = subprocess.run([openroad, "-no_splash", "-no_init", "-exit", "read.tcl"], cwd=folder,
                                    capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise LefError(f"openroad did not finish reading the LEF in {TIMEOUT} s") from None
    return parse(result.stdout + result.stderr, result.returncode)


def _tcl(path):
    return "{" + str(Path(path).resolve()) + "}"


def parse(text, returncode=0):
    masters, complaints, scale, done = {}, [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("[INFO"):
            continue
        if words[0].startswith(("[WARNING", "[ERROR", "[CRITICAL")):
            complaints.append(line.strip())
            continue
        if words[0] != "birail" or len(words) < 2:
            complaints.append(f"unread line: {line.strip()}")
            continue
        try:
            if words[1] == "dbu" and len(words) == 3 and scale is None and int(words[2]) > 0:
                scale = int(words[2])
            elif words[1] == "done" and len(words) == 2:
                done = True
            else:
                _record(words[1:], masters, scale)
        except (ValueError, IndexError, KeyError):
            complaints.append(f"unread line: {line.strip()}")
    if returncode != 0:
        complaints.append(f"openroad exited {returncode}")
    if not done:
        complaints.append("openroad stopped before it had listed every master")
    if complaints:
        raise LefError("; ".join(complaints[:8]))
    return masters


def _record(words, masters, scale):
    kind = words[0]
    if scale is None:
        raise ValueError("a record before the database unit")
    if kind == "master" and len(words) == 9:
        name, type_, x, y, r90, width, height, site = words[1:]
        symmetry = tuple(axis for axis, flag in (("X", x), ("Y", y), ("R90", r90)) if int(flag))
        masters[name] = Master(name, type_, symmetry, int(width) / scale, int(height) / scale, site)
    elif kind == "pin" and len(words) == 5:
        masters[words[1]].pins[words[2]] = Pin(words[3], words[4])
    elif kind == "box" and len(words) == 8:
        masters[words[1]].pins[words[2]].boxes.append(_box(words[3:], scale))
    elif kind == "obs" and len(words) == 7:
        masters[words[1]].obstructions.append(_box(words[2:], scale))
    else:
        raise ValueError(words)


def _box(words, scale):
    layer, *corners = words
    return (layer, *(int(value) / scale for value in corners))


def access_points(master, pin, rules):
    """Crossings of a free met1 track with the vertical grid that lie under
    one li1 box of the pin, with a router's met1 landing clear of every other
    net's met1 by m1.2."""
    dims = Dims(rules)
    own = [box for box in master.pins[pin].boxes if box[0] == "li1"]
    metal = [rect("metal1", *box[1:]) for name, other in master.pins.items() if name != pin
             for box in other.boxes if box[0] == "met1"]
    metal += [rect("metal1", *box[1:]) for box in master.obstructions if box[0] == "met1"]
    space = round(dims.metal_space / UNIT)
    found = []
    column = 0
    while row.grid_x(column) < master.width:
        x = row.grid_x(column)
        for track in row.FREE_TRACKS:
            y = row.track_y(track)
            under = any(x0 <= x - dims.mcon + 1e-9 and x + dims.mcon <= x1 + 1e-9
                        and y0 <= y - dims.mcon + 1e-9 and y + dims.mcon <= y1 + 1e-9
                        for _, x0, y0, x1, y1 in own)
            if not under:
                continue
            landing = rect("metal1", x - dims.wire[0], y - dims.wire[1], x + dims.wire[0], y + dims.wire[1])
            if all(distance(landing, shape) >= space - 1e-9 for shape in metal):
                found.append((x, track))
        column += 1
    return found


def faults(masters, cells, rules):
    """What keeps each cell's master from being placed and reached, as sentences."""
    found = []
    for cell in cells:
        master = masters.get(cell.name)
        if master is None:
            found.append(f"{cell.name}: no master")
            continue
        # OpenROAD joins the words of a LEF class with an underscore
        kind = CLASSES.get(cell.kind, "CORE").replace(" ", "_")
        symmetry = tuple(SYMMETRY.split())
        if master.kind != kind:
            found.append(f"{cell.name}: class {master.kind}, not {kind}")
        if master.symmetry != symmetry:
            found.append(f"{cell.name}: symmetry {' '.join(master.symmetry) or 'none'}, "
                         f"not {SYMMETRY}")
        if master.site != row.SITE:
            found.append(f"{cell.name}: site {master.site}, not {row.SITE}")
        if abs(master.height - row.HEIGHT) > 1e-9:
            found.append(f"{cell.name}: height {master.height}, not {row.HEIGHT}")
        for port in cell.inputs + cell.outputs:
            if port not in master.pins:
                found.append(f"{cell.name}: no pin {port}")
                continue
            points = access_points(master, port, rules)
            if len(points) < 2:
                found.append(f"{cell.name}: pin {port} has {len(points)} access point(s)")
    return found
