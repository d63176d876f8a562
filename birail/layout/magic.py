import os
import shutil
import subprocess
from pathlib import Path

WELL_LAYERS = ("nwell", "pwell")
PAINT_ORDER = ("nwell", "pwell", "ndiff", "pdiff", "psd", "nsd", "poly",
               "ndc", "pdc", "psc", "nsc", "pc", "locali", "viali", "metal1")


class MagicError(Exception):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.exists():
        raise MagicError(f"{path} missing")
    return path


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "um"


def script(layout, mag_path):
    lines = ["drc off", f"cellname rename (UNNAMED) {layout.cell}"]
    for layer in PAINT_ORDER:
        for shape in layout.shapes:
            if shape.layer == layer:
                x0, y0, x1, y1 = shape.um()
                lines += [f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}", f"paint {layer}"]
    for name, layer, box, index, direction, use in layout.labels:
        x0, y0, x1, y1 = box.um()
        lines += [f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}",
                  f"label {name} FreeSans 0.1um 0 0 0 c {layer}",
                  f"port {name} make {index}",
                  f"port {name} class {direction}",
                  f"port {name} use {use}"]
    for key, value in layout.properties.items():
        if key == "FIXED_BBOX":
            # Magic stores the box in internal units (10 nm here)
            value = " ".join(str(round(v * 100)) for v in value)
        lines.append(f"property {key} {{{value}}}")
    lines += ["select top cell", f"save {mag_path}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def run(tcl, workdir):
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "run.tcl"
    path.write_text(tcl)
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(path)],
                            cwd=workdir, capture_output=True, text=True, timeout=300)
    (workdir / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode}; see {workdir / 'magic.out'}")
    return result.stdout + result.stderr


def write_mag(layout, mag_dir):
    mag_dir = Path(mag_dir).resolve()
    mag_dir.mkdir(parents=True, exist_ok=True)
    target = mag_dir / f"{layout.cell}.mag"
    if target.exists():
        target.unlink()
    output = run(script(layout, target.with_suffix("")), mag_dir / f".{layout.cell}")
    if not target.exists():
        raise MagicError(f"magic wrote no {target}:\n{output[-2000:]}")
    return target


def write_lef(cell, mag_dir, lef_dir, header):
    mag_dir, lef_dir = Path(mag_dir).resolve(), Path(lef_dir).resolve()
    lef_dir.mkdir(parents=True, exist_ok=True)
    target = lef_dir / f"{cell}.lef"
    if target.exists():
        target.unlink()
    tcl = "\n".join([
        f"addpath {mag_dir}",
        f"load {cell}",
        f"lef write {target.with_suffix('')}",
        "quit -noprompt", ""])
    output = run(tcl, mag_dir / f".{cell}.lef")
    if not target.exists():
        raise MagicError(f"magic wrote no {target}:\n{output[-2000:]}")
    target.write_text(abstract(target.read_text(), header))
    return target


def abstract(text, header):
    """Magic's LEF with a header line, for the row's technology LEF.

    The sky130hs technology LEF has no well layers, and OpenROAD drops a whole
    port that holds one, so well geometry is left out and a well pin keeps
    only its name, direction and use. NOWIREEXTENSIONATPIN is obsolete since
    LEF 5.6 and makes OpenROAD warn.
    """
    lines = [header]
    source = text.splitlines()
    index = 0
    while index < len(source):
        line = source[index]
        words = line.split()
        if words[:1] == ["NOWIREEXTENSIONATPIN"]:
            index += 1
            continue
        if words[:1] == ["LAYER"] and len(words) == 3 and words[1] in WELL_LAYERS:
            index += 1
            while index < len(source) and source[index].split()[:1] not in (["LAYER"], ["END"]):
                index += 1
            continue
        lines.append(line)
        index += 1
    result = []
    for line in lines:
        if line.strip() == "END" and result and result[-1].strip() == "PORT":
            result.pop()
            continue
        result.append(line)
    return "\n".join(result) + "\n"
