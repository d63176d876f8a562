import argparse
import concurrent.futures
import copy
import csv
import os
import sys
import tomllib
from pathlib import Path

from birail import bench, cdl, cell as cells, spice

ROOT = Path(__file__).resolve().parent.parent
CANDIDATES = ROOT / "benches" / "and2_candidates.toml"
RUNS = ROOT / "build" / "study" / "and2"
SENSE = {"MPpre_t", "MPpre_f", "MPx_t", "MPx_f", "MNx_t", "MNx_f", "MNeq_t", "MNeq_f",
         "MPy", "MPyn", "MNy", "MNyn"}
IMBALANCE = 0.4e-15
COLUMNS = ["candidate", "devices", "netlist", "corner", "late", "extra", "status",
           "energy_fj", "ned_pct", "nsd_pct", "delay_ps", "least", "greatest", "note"]


def candidates():
    return tomllib.loads(CANDIDATES.read_text())["candidate"]


def description(entry):
    """The AND2 description with the candidate's network in place of its own."""
    data = tomllib.loads((ROOT / "cells" / "and2.toml").read_text())
    data = copy.deepcopy(data)
    data.pop("layout", None)
    data["device"] = [device for device in data["device"] if device["name"] in SENSE]
    for line in entry["network"]:
        fields = line.split()
        kind = fields[5] if len(fields) > 5 else "nfet"
        data["device"].append({"name": fields[0], "type": kind, "drain": fields[1],
                               "gate": fields[2], "source": fields[3],
                               "seed": float(fields[4])})
    names = {device["name"] for device in data["device"]}
    data["pair"] = [pair for pair in data.get("pair", []) if {pair["true"], pair["false"]} <= names]
    data["function"] = {"Y": data["function"]["Y"], "Y_N": entry["Y_N"]}
    return cells.parse(data, CANDIDATES)


def jobs(entry, corners, drawn):
    """Every condition of one candidate: clean and with diffusion, each input late,
    and 0.4 fF on either side of each mirrored pair."""
    found = []
    for corner in corners:
        for late in ("A", "B"):
            if drawn:
                found.append((corner, late, "extracted", {}))
            found.append((corner, late, "schematic", {}))
            found.append((corner, late, "diffusion", {}))
            for pair in entry["mirrors"]:
                for net in pair:
                    found.append((corner, late, "diffusion", {net: IMBALANCE}))
    return found


def run_one(cell, netlist, entry, corner, late, kind, extra):
    options = bench.Options(schematic=kind != "extracted", diffusion=kind == "diffusion",
                            extra=extra, late=late, thesis=False,
                            netlist=netlist if kind != "extracted" else None)
    tag = "_".join([entry["name"], corner, late, kind] + [f"{net}" for net in extra])
    row = {"candidate": entry["name"], "devices": len(cell.devices), "netlist": kind,
           "corner": corner, "late": late,
           "extra": " ".join(f"{net}+{value * 1e15:g}fF" for net, value in extra.items())}
    try:
        result = bench.session(cell, spice.CORNERS[corner], RUNS / tag, options)
    except (bench.BenchError, spice.SpiceError) as error:
        first = str(error).splitlines()
        row.update(status="fails function" if "lost its function" in first[0] else "error",
                   note=first[1].strip() if len(first) > 1 else first[0])
        return row
    numbers = result["figures"]
    row.update(status="ok", energy_fj=f"{numbers['energy_fj']:.2f}",
               ned_pct=f"{numbers['ned_pct']:.2f}", nsd_pct=f"{numbers['nsd_pct']:.2f}",
               delay_ps=f"{numbers['delay_ps']:.1f}", least=numbers["pair_least"],
               greatest=numbers["pair_greatest"], note="")
    return row


# TABLE
# One line per candidate, netlist and late input: NED and energy at tt and ss,
# and for the imbalance cases the worst NED over every net that took 0.4 fF.

def summary(rows):
    groups = {}
    for row in rows:
        kind = row["netlist"] + (", 0.4 fF" if row["extra"] else "")
        key = (row["candidate"], int(row["devices"]), kind, row["late"])
        groups.setdefault(key, {}).setdefault(row["corner"], []).append(row)
    order = {entry["name"]: index for index, entry in enumerate(candidates())}
    kinds = {"schematic": 0, "diffusion": 1, "diffusion, 0.4 fF": 2, "extracted": 3}
    lines = []
    for key in sorted(groups, key=lambda key: (order.get(key[0], 99), kinds[key[2]], key[3])):
        cells_of_row = list(key)
        for corner in ("tt", "ss"):
            runs = groups[key].get(corner, [])
            if not runs:
                cells_of_row += ["not run", "", ""]
                continue
            failed = [run for run in runs if run["status"] != "ok"]
            if failed:
                nets = ", ".join(run["extra"].split("+")[0] for run in failed if run["extra"])
                cells_of_row += ["fails" + (f" ({nets})" if nets else ""), "", ""]
                continue
            worst = max(runs, key=lambda run: float(run["ned_pct"]))
            note = worst["extra"].split("+")[0] if worst["extra"] else ""
            cells_of_row += [f"{float(worst['ned_pct']):.2f}" + (f" ({note})" if note else ""),
                             f"{float(worst['energy_fj']):.1f}", f"{float(worst['delay_ps']):.0f}"]
        lines.append(cells_of_row)
    return lines


def rst(lines, sources):
    heading = ["network", "devices", "netlist", "late", "NED tt (%)", "energy tt (fJ)",
               "delay tt (ps)", "NED ss (%)", "energy ss (fJ)", "delay ss (ps)"]
    out = [f".. generated by benches/and2_study.py --table from {', '.join(sources)}; "
           "run it again, do not edit", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [heading] + lines:
        out.append(f"   * - {row[0]}")
        out += [f"     - {value}" for value in row[1:]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="AND2 networks under diffusion, "
                                     "arrival order and imbalance")
    parser.add_argument("names", nargs="*", help="candidates; default every one")
    parser.add_argument("--corner", nargs="+", default=["tt", "ss"])
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--out", default=str(RUNS / "study.csv"))
    parser.add_argument("--drawn", help="the candidate whose extraction is in build/extracted/")
    parser.add_argument("--table", nargs="+", metavar="CSV",
                        help="write the summary table of earlier runs to --rst and stop")
    parser.add_argument("--rst", default=str(ROOT / "doc" / "cells" / "and2_study_table.rst"))
    args = parser.parse_args()

    if args.table:
        rows = []
        for path in args.table:
            with open(path, newline="") as handle:
                rows += list(csv.DictReader(handle))
        Path(args.rst).write_text(rst(summary(rows), [Path(path).name for path in args.table]))
        return 0

    chosen = [entry for entry in candidates() if not args.names or entry["name"] in args.names]
    drawn = cells.load("and2")
    if args.drawn and args.drawn not in {entry["name"] for entry in chosen}:
        raise SystemExit(f"and2_study: --drawn {args.drawn} is not among the candidates run")
    work = []
    for entry in chosen:
        cell = description(entry)
        netlist = RUNS / "netlists" / f"{entry['name']}.cdl"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(cdl.text(cell))
        for corner, late, kind, extra in jobs(entry, args.corner, entry["name"] == args.drawn):
            work.append((drawn if kind == "extracted" else cell, netlist, entry, corner, late,
                         kind, extra))

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        for row in pool.map(lambda job: run_one(*job), work):
            rows.append(row)
            print(", ".join(f"{key}={row.get(key, '')}" for key in COLUMNS), flush=True)

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
