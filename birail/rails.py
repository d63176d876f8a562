import json
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

from birail import bench

EXTRACTED = bench.BUILD / "extracted"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
GROUNDS = ("VGND", "VNB", "0")
EQUAL_FF = 0.0005


class RailError(bench.BenchError):
    """A BenchError, so that the command line reports it and exits non-zero."""


@dataclass
class Rail:
    ground: float = 0.0
    coupling: dict = field(default_factory=dict)

    @property
    def total(self):
        return self.ground + sum(self.coupling.values())

    def to(self, net):
        return self.coupling.get(net, 0.0)


# PAIRS

def net_pairs(cell):
    """(true net, false net) of each mirrored pair, from the drains and sources of [[pair]]."""
    if not cell.pairs:
        raise RailError(f"{cell.source}: {cell.name} has no [[pair]] devices to find its rails")
    found = []
    named = set()
    for true_name, false_name in cell.pairs:
        true_device, false_device = cell.device(true_name), cell.device(false_name)
        for true_net, false_net in ((true_device.drain, false_device.drain),
                                    (true_device.source, false_device.source)):
            if true_net == false_net or true_net in SUPPLIES or false_net in SUPPLIES:
                continue
            if frozenset((true_net, false_net)) in named:
                continue
            named.add(frozenset((true_net, false_net)))
            found.append((true_net, false_net))
    if not found:
        raise RailError(f"{cell.source}: the pairs of {cell.name} name no pair of nets")
    return found


# NETLIST

def capacitance(text, name, source="netlist"):
    """Per net of a subcircuit: capacitance to ground and to every other net, in farads."""
    try:
        found = bench.capacitors(text, name)
    except bench.BenchError as error:
        raise RailError(f"{source}: {error}") from None
    rails = {}
    for first, second, value in found:
        for net, far in ((first, second), (second, first)):
            rail = rails.setdefault(net, Rail())
            if far in GROUNDS:
                rail.ground += value
            else:
                rail.coupling[far] = rail.to(far) + value
    return rails


def device_nets(text, name, source="netlist"):
    try:
        found = bench.devices(text, name)
    except bench.BenchError as error:
        raise RailError(f"{source}: {error}") from None
    return {net for device in found for net in device[1:4]}


# SUMMARY

def summary(cell, netlist):
    """Rail capacitance of one cell's netlist, in fF: per rail, per pair and between pairs."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RailError(f"no netlist at {netlist} (run 'signoff extract signoff/birail.toml "
                        f"{cell.name}' first)")
    text = netlist.read_text()
    pairs = net_pairs(cell)
    rails = capacitance(text, cell.name, netlist)
    present = device_nets(text, cell.name, netlist)
    for net in (net for pair in pairs for net in pair):
        if net not in present:
            raise RailError(f"{netlist}: rail {net} of {cell.name} is on no device line; "
                            f"the description and the netlist disagree")
        # every drawn rail has some capacitance, so none means the netlist is no extraction
        if net not in rails:
            raise RailError(f"{netlist}: rail {net} of {cell.name} touches no capacitor")

    result = {"cell": cell.name, "netlist": str(netlist), "rails": {}, "pairs": [],
              "couplings": []}
    for net in (net for pair in pairs for net in pair):
        rail = rails[net]
        result["rails"][net] = {
            "total_ff": femto(rail.total), "ground_ff": femto(rail.ground),
            "coupling_ff": {far: femto(value) for far, value in sorted(rail.coupling.items())}}
    for true_net, false_net in pairs:
        true_total, false_total = femto(rails[true_net].total), femto(rails[false_net].total)
        result["pairs"].append({
            "true": true_net, "false": false_net,
            "true_ff": true_total, "false_ff": false_total,
            "heavier": heavier(true_net, false_net, true_total - false_total),
            "difference_ff": true_total - false_total})
    for (a, b), (c, d) in combinations(pairs, 2):
        for side, (first, second) in (("same", ((a, c), (b, d))), ("cross", ((a, d), (b, c)))):
            first_ff = femto(rails[first[0]].to(first[1]))
            second_ff = femto(rails[second[0]].to(second[1]))
            if max(first_ff, second_ff) <= EQUAL_FF:
                continue
            first_name, second_name = "-".join(first), "-".join(second)
            result["couplings"].append({
                "pairs": [f"{a}/{b}", f"{c}/{d}"], "side": side,
                "first": first_name, "first_ff": first_ff,
                "second": second_name, "second_ff": second_ff,
                "heavier": heavier(first_name, second_name, first_ff - second_ff),
                "difference_ff": first_ff - second_ff})
    return result


def femto(value):
    return value * 1e15


def heavier(first, second, difference):
    if abs(difference) <= EQUAL_FF:
        return "equal"
    return first if difference > 0 else second


# TABLE

def table(result):
    lines = [f"* {result['cell']} rails on {result['netlist']}, fF"]
    rows = [["true", "total", "false", "total", "heavier", "by"]]
    for pair in result["pairs"]:
        rows.append([pair["true"], f"{pair['true_ff']:.3f}", pair["false"],
                     f"{pair['false_ff']:.3f}", pair["heavier"], _by(pair)])
    lines += _columns(rows, "lrlrlr")
    if not result["couplings"]:
        lines.append(f"* no coupling between pairs over {EQUAL_FF} fF")
        return "\n".join(lines)
    lines.append(f"* coupling between pairs, fF, where either side is over {EQUAL_FF} fF")
    rows = [["pairs", "side", "first", "fF", "second", "fF", "heavier", "by"]]
    for row in result["couplings"]:
        rows.append([" ".join(row["pairs"]), row["side"], row["first"], f"{row['first_ff']:.3f}",
                     row["second"], f"{row['second_ff']:.3f}", row["heavier"], _by(row)])
    lines += _columns(rows, "lllrlrlr")
    return "\n".join(lines)


def _by(row):
    return "" if row["heavier"] == "equal" else f"{abs(row['difference_ff']):.3f}"


def _columns(rows, alignment):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [text.rjust(width) if align == "r" else text.ljust(width)
                 for text, width, align in zip(row, widths, alignment)]
        lines.append("  ".join(cells).rstrip())
    return lines


# EXTRACTION

def extracted(cell, folder=EXTRACTED):
    """The table of a cell's extraction in folder; the figures go beside it as CELL.rails.json."""
    folder = Path(folder)
    result = summary(cell, folder / f"{cell.name}.spice")
    (folder / f"{cell.name}.rails.json").write_text(json.dumps(result, indent=1) + "\n")
    return table(result)
