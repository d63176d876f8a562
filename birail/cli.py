import argparse
import shutil
import subprocess
import sys
import time
from pathlib import Path

from birail import cdl, cell as cells, row, rules, verilog
from birail.layout import LayoutError, draw, magic

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CONFIG = ROOT / "signoff" / "birail.toml"


def _time(stage, name, start):
    BUILD.mkdir(exist_ok=True)
    path = BUILD / "times.csv"
    new = not path.exists()
    with path.open("a") as log:
        if new:
            log.write("stage,item,seconds\n")
        log.write(f"{stage},{name},{time.monotonic() - start:.2f}\n")


def views(names):
    table = rules.table()
    chosen = [cells.load(name) for name in names] if names else cells.library()
    for cell in chosen:
        start = time.monotonic()
        cdl.write(cell, BUILD / "cdl")
        layout = draw(cell, table)
        magic.write_mag(layout, BUILD / "mag")
        header = (f"# {cell.name}: written by Magic's lef write through birail.layout "
                  f"from cells/{cell.source.name}")
        magic.write_lef(cell.name, BUILD / "mag", BUILD / "lef", header)
        if cell.kind in ("precharge", "static"):
            verilog.write(cell, BUILD / "verilog")
        print(f"{cell.name}: {layout.width} x {row.HEIGHT} um, pins {layout.pins}")
        _time("views", cell.name, start)


def extract(names):
    signoff = shutil.which("signoff")
    if signoff is None:
        raise SystemExit("signoff is not on PATH")
    chosen = [cells.load(name) for name in names] if names else cells.library()
    start = time.monotonic()
    command = [signoff, "extract", str(CONFIG.relative_to(ROOT))] + [c.name for c in chosen]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"signoff extract exited {result.returncode}")
    _time("extract", " ".join(c.short for c in chosen), start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="birail")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, helptext in (("views", "schematic, layout, LEF and Verilog into build/"),
                           ("extract", "signoff extract into build/extracted/")):
        sub = commands.add_parser(name, help=helptext)
        sub.add_argument("cells", nargs="*", help="short names (and2); default every cell")
    args = parser.parse_args(argv)
    try:
        {"views": views, "extract": extract}[args.command](args.cells)
    except (cells.CellError, rules.RuleError, LayoutError, magic.MagicError) as error:
        print(f"birail: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
