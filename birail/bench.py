import json
import math
import os
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from birail import spice, vectors as vectorsets

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# CLOCK AND INPUT TIMING
PERIOD = 5e-9
HALF = 2.5e-9
RAMP = 60e-12
FIRST_EDGE = 2.5e-9
ARRIVAL = 150e-12         # cascade: rails rise after the evaluation edge
LATE = 300e-12            # cascade: the late input, after the others
RETURN = 150e-12          # cascade: rails fall after the precharge edge
SETUP_RETURN = 0.3e-9     # setup: rails fall after the precharge edge
SETUP_NEXT = 1.0e-9       # setup: next vector after the precharge edge
BOUNDARY = 0.25e-9        # energy windows open this long before the evaluation edge
THESIS_CYCLES = 4

# DRIVERS AND LOADS
LOAD = 4e-15
INVERTER = (0.42, 0.84)   # nfet and pfet width, um
CLOCK_LAST = 4            # the clock chain's last inverter, times minimum

# FUNCTION
RISEN = 0.9               # of Vdd, the evaluating output
QUIET = 0.1               # of Vdd, every other output

# BUDGET (one session)
BUDGET_S = 90
BUDGET_MB = 600

RAILS = (("st", "sf"), ("wt", "wf"), ("Y", "Y_N"))
SPICE_NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)"
                          r"(meg|[afpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BenchError(Exception):
    pass


@dataclass
class Options:
    schematic: bool = False       # cdl/CELL.cdl, no wiring
    diffusion: bool = False       # schematic only: junction areas of a drawn device
    extra: dict = field(default_factory=dict)   # net: farads added to VGND
    late: str | None = None       # overrides the description's late input
    nodes: bool = False           # node charges and voltages for the energy study
    netlist: Path | None = None   # another netlist of the same cell (study candidates)
    thesis: bool = True           # the thesis sequences; the study runs pairs and setup alone

    def label(self):
        parts = ["schematic" if self.schematic else "extracted"]
        if self.diffusion:
            parts.append("diffusion")
        parts += [f"{net}+{value * 1e15:g}fF" for net, value in sorted(self.extra.items())]
        if not self.thesis:
            parts.append("no thesis sets")
        return ", ".join(parts)


@dataclass
class Cycle:
    index: int
    section: str
    timing: str          # cascade or setup
    vector: object
    previous: object
    clocked: bool
    measured: bool

    @property
    def edge(self):
        return FIRST_EDGE + self.index * PERIOD

    @property
    def window(self):
        return self.edge - BOUNDARY, self.edge + PERIOD - BOUNDARY


# NUMBERS

def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def worst(values):
    return max(values)


def least(values):
    return min(values)


def deviation(energies):
    """NED and NSD in percent of a set of energies per cycle."""
    if len(energies) < 2:
        raise BenchError("NED needs two energies or more")
    if least(energies) <= 0:
        raise BenchError(f"an energy per cycle of {least(energies):.4g} fJ is not positive")
    ned = (worst(energies) - least(energies)) / worst(energies) * 100
    nsd = statistics.pstdev(energies) / statistics.fmean(energies) * 100
    return ned, nsd


# NETLIST

def joined(text):
    """The netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def subckt(text, name):
    """Start and end line and ports of a cell's subcircuit (continuations joined)."""
    lines = joined(text).splitlines()
    start = end = None
    ports = None
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            start, ports = number, fields[2:]
        elif start is not None and fields[0].lower() == ".ends":
            end = number
            break
    if start is None or end is None:
        raise BenchError(f"the netlist holds no complete subcircuit {name}")
    return start, end, ports


def devices(text, name):
    """Device lines of a subcircuit: (instance, drain, gate, source, model, width)."""
    start, end, _ = subckt(text, name)
    found = []
    for line in joined(text).splitlines()[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] not in "XxMm":
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        width = next((spice_number(field.split("=", 1)[1]) for field in fields
                      if field.lower().startswith("w=")), None)
        if width is None or len(fields) < 6:
            raise BenchError(f"garbled device line: {line.strip()}")
        found.append((fields[0], fields[1], fields[2], fields[3], model, width))
    if not found:
        raise BenchError(f"subcircuit {name} holds no device of the kit")
    return found


def capacitors(text, name):
    """(net, net, farads) of every capacitor of a subcircuit."""
    start, end, _ = subckt(text, name)
    found = []
    for line in joined(text).splitlines()[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        # a capacitor from a net to itself is shorted; no extraction writes one
        if len(fields) < 4 or fields[1] == fields[2]:
            raise BenchError(f"garbled capacitor line: {line.strip()}")
        try:
            value = spice_number(fields[3])
        except BenchError:
            raise BenchError(f"garbled capacitor line: {line.strip()}") from None
        found.append((fields[1], fields[2], value))
    return found


def rail_capacitance(text, name):
    """Parasitic capacitance on each net, coupling counted as if the far net were grounded."""
    totals = {}
    for first, second, value in capacitors(text, name):
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def prepare(text, name, options):
    """The netlist as simulated: junction areas and extra capacitance where asked."""
    start, end, _ = subckt(text, name)
    lines = joined(text).splitlines()
    nets = {net for device in devices(text, name) for net in device[1:4]}

    if options.diffusion:
        for number in range(start + 1, end):
            fields = lines[number].split()
            if not fields or fields[0][0] not in "XxMm" or "sky130_fd_pr__" not in lines[number]:
                continue
            if any(field.lower().startswith("ad=") for field in fields):
                continue
            width = next(spice_number(field.split("=", 1)[1]) for field in fields
                         if field.lower().startswith("w="))
            area = 0.29 * width
            perimeter = 2 * (width + 0.29)
            lines[number] += (f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} "
                              f"ps={perimeter:.4g}")

    added = []
    for net, value in sorted(options.extra.items()):
        if net not in nets:
            raise BenchError(f"no net {net} in {name} to add capacitance to")
        if value <= 0:
            raise BenchError(f"extra capacitance on {net} must be positive, not {value}")
        added.append(f"Cbench_{net} {net} VGND {value:.6g}")
    lines[end:end] = added
    return "\n".join(lines) + "\n"


# PLAN

def plan(cell, legal, thesis=True):
    """Every cycle of the session, in order."""
    cycles = []

    def add(section, timing, vector, clocked, measured):
        previous = cycles[-1].vector if cycles else None
        cycles.append(Cycle(len(cycles), section, timing, vector, previous, clocked, measured))

    walk = vectorsets.ordered_pairs(legal)
    add("pairs", "cascade", walk[0], True, False)
    for vector in walk[1:]:
        add("pairs", "cascade", vector, True, True)

    for clocked in (True, False) if thesis else ():
        for name, sequence in vectorsets.thesis(cell, legal, THESIS_CYCLES).items():
            section = f"{name}" if clocked else f"{name}_gated"
            add(section, "cascade", sequence[-1], clocked, False)
            for vector in sequence:
                add(section, "cascade", vector, clocked, True)

    # setup rails rise in the window before their own cycle, so a cascade cycle
    # that is not measured stands between the last measured window and them
    add("setup", "cascade", legal[-1], True, False)
    for vector in legal:
        add("setup", "setup", vector, True, True)
    return cycles


def rail_pulse(cycle, pin, late_pins):
    """Rise and fall times of the ideal source of a data rail in a cycle, or None."""
    if not cycle.vector.value(pin):
        return None
    if cycle.timing == "cascade":
        rise = cycle.edge + ARRIVAL + (LATE if pin in late_pins else 0.0)
        fall = cycle.edge + HALF + RETURN
    else:
        rise = cycle.edge - HALF + SETUP_NEXT
        fall = cycle.edge + HALF + SETUP_RETURN
    return rise, fall


def clock_pulse(cycle):
    return (cycle.edge, cycle.edge + HALF) if cycle.clocked else None


def pwl(pulses, vdd):
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise, 0.0), (rise + RAMP, vdd), (fall, vdd), (fall + RAMP, 0.0)]
    return " ".join(f"{time * 1e9:.4f}n {level:g}" for time, level in points)


def compared_pin(cell):
    """The data pin whose pin charge is compared with its driver's own supply."""
    return vectorsets.data_pins(cell)[0]


def late_rails(cell, late):
    logic = vectorsets.logic_pins(cell)
    if late not in logic:
        raise BenchError(f"late input {late!r} is not one of {logic}")
    return {pin for pin in vectorsets.data_pins(cell) if pin in (late, f"{late}_N")}


# DECK

def probe_node(cell, net):
    """A cell net as the deck names it: outputs are the deck's own nodes."""
    if net in cell.outputs:
        return f"out_{net.lower()}"
    return f"xdut.{net.lower()}"


def probes(cell_devices, nets):
    """Channel-current vectors of every device touching a studied net."""
    saved = []
    for instance, drain, gate, source, model, _ in cell_devices:
        if drain in nets or source in nets:
            saved.append(f"@m.xdut.{instance.lower()}.m{model}[id]")
    return saved


DRIVER_CELL = [
    ".subckt birail_bench_inv in out vdd vss wn=0.42 wp=0.84",
    "XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15",
    "XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15",
    ".ends",
]


def driver(node, pulses, vdd, strength=1, supply="vdrv", copy=False):
    """A two-inverter chain from an ideal source to pin_NODE through an ammeter.

    With copy, an unloaded copy of the chain runs from the same source on the
    supply vcopy_NODE, and the loaded chain gets its own supply vdrv_NODE.
    """
    wn, wp = INVERTER
    lines = [f"Vsrc_{node} src_{node} 0 PWL({pwl(pulses, vdd)})"]
    if copy:
        supply = f"vdrv_{node}"
        lines.append(f"V{supply} {supply} 0 {vdd:g}")
    lines += [
        f"Xfirst_{node} src_{node} mid_{node} {supply} 0 birail_bench_inv wn={wn:g} wp={wp:g}",
        f"Xlast_{node} mid_{node} drv_{node} {supply} 0 birail_bench_inv "
        f"wn={wn * strength:g} wp={wp * strength:g}",
        f"Vpin_{node} drv_{node} pin_{node} 0",
    ]
    if copy:
        lines += [
            f"Vvcopy_{node} vcopy_{node} 0 {vdd:g}",
            f"Xcopyfirst_{node} src_{node} copymid_{node} vcopy_{node} 0 birail_bench_inv "
            f"wn={wn:g} wp={wp:g}",
            f"Xcopylast_{node} copymid_{node} copy_{node} vcopy_{node} 0 birail_bench_inv "
            f"wn={wn * strength:g} wp={wp * strength:g}",
        ]
    return lines


def deck(cell, netlist_path, ports, corner, cycles, late_pins, study_nets, cell_devices, title):
    vdd = corner.vdd
    data = vectorsets.data_pins(cell)
    compared = compared_pin(cell)
    stop = cycles[-1].edge + PERIOD
    lines = [
        title,
        "",
        "* MODELS AND CELL",
        spice.header(corner),
        f'.include "{netlist_path}"',
        spice.OPTIONS,
        "",
        "* DRIVERS",
        *DRIVER_CELL,
        f"Vdrv vdrv 0 {vdd:g}",
        f"Vvpwr vpwr 0 {vdd:g}",
    ]
    for pin in data + ["CLK"]:
        if pin == "CLK":
            pulses = [clock_pulse(cycle) for cycle in cycles]
        else:
            pulses = [rail_pulse(cycle, pin, late_pins) for cycle in cycles]
        pulses = [pulse for pulse in pulses if pulse]
        lines += driver(pin.lower(), pulses, vdd, CLOCK_LAST if pin == "CLK" else 1,
                        copy=pin == compared)

    connections = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            connections.append("vpwr")
        elif port in ("VGND", "VNB"):
            connections.append("0")
        elif port in data or port == "CLK":
            connections.append(f"pin_{port.lower()}")
        elif port in cell.outputs:
            connections.append(f"out_{port.lower()}")
        else:
            raise BenchError(f"port {port} of the netlist is not a pin of {cell.name}")
    lines += ["", "* CELL AND LOADS", f"Xdut {' '.join(connections)} {cell.name}"]
    lines += [f"Cload_{output.lower()} out_{output.lower()} 0 {LOAD:g}" for output in cell.outputs]

    saved = ["i(vvpwr)", f"i(vvdrv_{compared.lower()})", f"i(vvcopy_{compared.lower()})"]
    saved += [f"i(vpin_{pin.lower()})" for pin in data + ["CLK"]]
    saved += [f"v(pin_{pin.lower()})" for pin in data + ["CLK"]]
    saved += [f"v(out_{output.lower()})" for output in cell.outputs]
    if study_nets:
        saved += [f"v({probe_node(cell, net)})" for net in study_nets]
        saved += probes(cell_devices, study_nets)
    lines += ["", "* RUN", ".save " + " ".join(saved),
              f".tran {spice.STEP} {stop * 1e9:.4f}n 0 {spice.STEP}", ".end"]
    return "\n".join(lines) + "\n", stop


# MEASURES

def pin_energy(waves, node, pulses, vdd):
    """Vdd times the charge into a pin while its driver holds it high."""
    return sum(vdd * spice.integral(waves, f"i(vpin_{node})", rise, fall)
               for rise, fall in pulses)


def measure(cell, cycles, waves, vdd, late_pins):
    data = vectorsets.data_pins(cell)
    records, failures = [], []
    for cycle in cycles:
        start, stop = cycle.window
        record = {"index": cycle.index, "section": cycle.section, "timing": cycle.timing,
                  "vector": cycle.vector.label,
                  "previous": cycle.previous.label if cycle.previous else None,
                  "clocked": cycle.clocked, "measured": cycle.measured}

        if cycle.timing == "cascade":
            record["vpwr_fj"] = vdd * spice.integral(waves, "i(vvpwr)", start, stop) * -1e15
            record["vpwr_evaluation_fj"] = vdd * spice.integral(
                waves, "i(vvpwr)", start, cycle.edge + HALF) * -1e15
            record["vpwr_precharge_fj"] = record["vpwr_fj"] - record["vpwr_evaluation_fj"]
            pulse = clock_pulse(cycle)
            record["clk_fj"] = pin_energy(waves, "clk", [pulse] if pulse else [], vdd) * 1e15
            for pin in data:
                pulse = rail_pulse(cycle, pin, late_pins)
                record[f"{pin}_fj"] = pin_energy(waves, pin.lower(), [pulse] if pulse else [], vdd) * 1e15
            compared = compared_pin(cell).lower()
            record["compared_supply_fj"] = vdd * 1e15 * (
                spice.integral(waves, f"i(vvdrv_{compared})", start, stop)
                - spice.integral(waves, f"i(vvcopy_{compared})", start, stop)) * -1
            record["energy_fj"] = (record["vpwr_fj"] + record["clk_fj"]
                                   + sum(record[f"{pin}_fj"] for pin in data))

        expected = vectorsets.outputs(cell, cycle.vector, 1 if cycle.clocked else 0)
        for output in cell.outputs:
            node = f"v(out_{output.lower()})"
            top = spice.peak(waves, node, cycle.edge, cycle.edge + HALF)
            if expected[output] and top < RISEN * vdd:
                failures.append(f"cycle {cycle.index} ({cycle.section}, {cycle.vector.label}): "
                                f"{output} reached only {top:.3f} V")
            if not expected[output] and top > QUIET * vdd:
                failures.append(f"cycle {cycle.index} ({cycle.section}, {cycle.vector.label}): "
                                f"{output} rose to {top:.3f} V where it must stay low")

        if cycle.clocked:
            rising = [output for output in cell.outputs if expected[output]]
            if len(rising) != 1:
                raise BenchError(f"{cell.name}: {len(rising)} outputs rise for "
                                 f"{cycle.vector.label}; a dual-rail cell raises one")
            if cycle.timing == "setup":
                reference = spice.crossing(waves, "v(pin_clk)", vdd / 2, cycle.edge - RAMP,
                                           cycle.edge + HALF)
            else:
                arrivals = [spice.crossing(waves, f"v(pin_{pin.lower()})", vdd / 2,
                                           cycle.edge, cycle.edge + HALF)
                            for pin in cycle.vector.high()]
                reference = None if None in arrivals or not arrivals else worst(arrivals)
            output = spice.crossing(waves, f"v(out_{rising[0].lower()})", vdd / 2,
                                    cycle.edge, cycle.edge + HALF)
            if reference is None or output is None:
                failures.append(f"cycle {cycle.index} ({cycle.section}, {cycle.vector.label}): "
                                f"no 50% crossing to time the delay from")
            else:
                record["delay_ps"] = (output - reference) * 1e12
                record["output"] = rising[0]
        records.append(record)
    return records, failures


def channel_flows(cell, waves, cell_devices, vdd):
    """Channel current of each device from its listed drain to its listed source.

    ngspice gives a MOSFET's [id] in the device's own conducting direction,
    whichever terminal the netlist calls the drain, so the sign is taken from
    the two terminal voltages.
    """
    fixed = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}

    def voltage(net):
        if net in fixed:
            return np.full_like(waves["time"], fixed[net])
        return spice.vector(waves, f"v({probe_node(cell, net)})")

    flows = {"time": waves["time"]}
    for instance, drain, gate, source, model, _ in cell_devices:
        current = spice.vector(waves, f"i(@m.xdut.{instance.lower()}.m{model}[id])")
        flows[instance] = np.abs(current) * np.sign(voltage(drain) - voltage(source))
    return flows


def study(cell, cycles, waves, cell_devices, nets, records, vdd):
    """Charge each net draws through channels in each half cycle, and its voltage
    at the evaluation edge."""
    flows = channel_flows(cell, waves, cell_devices, vdd)
    for cycle, record in zip(cycles, records):
        if cycle.timing != "cascade":
            continue
        start, stop = cycle.window
        halves = {"evaluation": (cycle.edge, cycle.edge + HALF),
                  "precharge": (cycle.edge + HALF, stop)}
        for net in nets:
            record[f"v_{net}_at_edge"] = spice.value_at(waves, f"v({probe_node(cell, net)})",
                                                        cycle.edge)
            for half, (begin, end) in halves.items():
                charge = 0.0
                for instance, drain, gate, source, model, _ in cell_devices:
                    if drain == net:
                        charge -= spice.integral(flows, instance, begin, end)
                    if source == net:
                        charge += spice.integral(flows, instance, begin, end)
                record[f"q_{net}_{half}_fc"] = charge * 1e15

        # charge from VPWR through the cross-coupled pfets while the sense amplifier resolves
        crossed = 0.0
        for instance, drain, gate, source, model, _ in cell_devices:
            if "pfet" in model and {drain, source, gate} == {"st", "sf", "VPWR"}:
                flow = spice.integral(flows, instance, *halves["evaluation"])
                crossed += flow if drain == "VPWR" else -flow
        record["q_cross_pfets_evaluation_fc"] = crossed * 1e15


# FIGURES

def figures(records):
    pairs = [record for record in records if record["section"] == "pairs" and record["measured"]]
    if not pairs:
        raise BenchError("no ordered pair was measured")
    energies = [record["energy_fj"] for record in pairs]
    ned, nsd = deviation(energies)
    delays = [record["delay_ps"] for record in records if "delay_ps" in record]
    if not delays:
        raise BenchError("no delay was measured")
    result = {
        "energy_fj": statistics.fmean(energies),
        "ned_pct": ned,
        "nsd_pct": nsd,
        "delay_ps": worst(delays),
    }
    for timing in ("setup", "cascade"):
        found = [record["delay_ps"] for record in records
                 if record["timing"] == timing and "delay_ps" in record]
        if not found:
            raise BenchError(f"no delay was measured in {timing} timing")
        result[f"delay_{timing}_ps"] = worst(found)
    extremes = sorted(pairs, key=lambda record: record["energy_fj"])
    result["pair_least"] = f"{extremes[0]['previous']}>{extremes[0]['vector']}"
    result["pair_greatest"] = f"{extremes[-1]['previous']}>{extremes[-1]['vector']}"

    sets = {}
    for record in records:
        if record["section"] not in ("pairs", "setup") and record["measured"]:
            sets.setdefault(record["section"], []).append(record["energy_fj"])
    for name, values in sets.items():
        result[f"thesis_{name}_fj"] = statistics.fmean(values)
    return result


def supply_comparison(records, pin):
    """Pin charge against the driver supply's own account (loaded chain less its
    unloaded copy), summed over the ordered pairs, for one pin."""
    pairs = [record for record in records if record["section"] == "pairs" and record["measured"]]
    charge = sum(record[f"{pin}_fj"] for record in pairs)
    supply = sum(record["compared_supply_fj"] for record in pairs)
    if charge <= 0:
        raise BenchError(f"pin {pin} took no charge over the ordered pairs")
    name = pin.lower()
    return {f"pin_{name}_charge_fj": charge / len(pairs),
            f"pin_{name}_supply_fj": supply / len(pairs),
            f"pin_{name}_supply_difference_pct": (supply - charge) / charge * 100}


def split(records, pins):
    """Per vector, mean energy of the pairs that end in it, by source."""
    by_vector = {}
    for record in records:
        if record["section"] == "pairs" and record["measured"]:
            by_vector.setdefault(record["vector"], []).append(record)
    parts = ["vpwr", "clk"] + list(pins)
    return {vector: {part: statistics.fmean(record[f"{part}_fj"] for record in group)
                     for part in parts}
            for vector, group in sorted(by_vector.items())}


def rail_deltas(text, name):
    totals = rail_capacitance(text, name)
    return {f"rail_delta_{true.lower()}_{false.lower()}_ff":
            (totals.get(true, 0.0) - totals.get(false, 0.0)) * 1e15
            for true, false in RAILS}


# SESSION

def netlist_for(cell, options):
    if options.netlist is not None:
        return Path(options.netlist)
    if options.schematic:
        return ROOT / "cdl" / f"{cell.name}.cdl"
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    # an extraction left from an earlier description would be simulated silently
    extracted = BUILD / "extracted" / f"{cell.name}.spice"
    if extracted.exists() and extracted.stat().st_mtime < Path(cell.source).stat().st_mtime:
        raise BenchError(f"{extracted} is older than {cell.source}; run 'python3 -m birail extract "
                         f"{cell.short}' first")
    return extracted


def session(cell, corner, folder, options):
    """One ngspice session of every vector set; returns the figures and every record."""
    if options.diffusion and not options.schematic:
        raise BenchError("diffusion areas are for the schematic; the extraction has its own")
    source = netlist_for(cell, options)
    if not source.is_file():
        hint = (" (run 'signoff extract signoff/birail.toml "
                f"{cell.name}' first)" if not options.schematic else "")
        raise BenchError(f"no netlist at {source}{hint}")
    text = source.read_text()
    prepared = prepare(text, cell.name, options)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "cell.spice"
    netlist_path.write_text(prepared)
    _, _, ports = subckt(prepared, cell.name)
    cell_devices = devices(prepared, cell.name)

    late = options.late or cell.bench.get("late")
    if not late:
        raise BenchError(f"{cell.name}: the description names no late input ([bench] late)")
    late_pins = late_rails(cell, late)
    legal = vectorsets.legal(cell)
    cycles = plan(cell, legal, options.thesis)

    nets = []
    if options.nodes:
        present = {net for device in cell_devices for net in (device[1], device[3])}
        nets = sorted(net for net in present
                      if net not in ("VPWR", "VGND", "VPB", "VNB") and net not in cell.inputs)

    title = (f"{cell.name} vector bench, corner {corner.name}, {options.label()}, "
             f"late input {late}")
    text_deck, stop = deck(cell, netlist_path, ports, corner, cycles, late_pins, nets,
                           cell_devices, title)
    run = spice.run(text_deck, folder, "vectors", stop=stop)
    records, failures = measure(cell, cycles, run.waves, corner.vdd, late_pins)
    if options.nodes:
        study(cell, cycles, run.waves, cell_devices, nets, records, corner.vdd)
    result = {"cell": cell.name, "corner": corner.name, "netlist": str(source),
              "label": options.label(), "late": late, "cycles": len(cycles),
              "seconds": run.seconds, "peak_mb": run.peak_mb, "failures": failures,
              "records": records}
    if failures:
        (folder / "vectors.json").write_text(json.dumps(result, indent=1))
        raise BenchError(f"{cell.name} lost its function at {corner.name} "
                         f"({options.label()}, {late} late):\n  " + "\n  ".join(failures))
    result["figures"] = figures(records)
    result["figures"].update(supply_comparison(records, compared_pin(cell)))
    result["split"] = split(records, vectorsets.data_pins(cell))
    result["rails"] = rail_deltas(prepared, cell.name)
    (folder / "vectors.json").write_text(json.dumps(result, indent=1))
    return result


def report(result):
    """The figures as 'name = number' lines, and a table of the ordered pairs."""
    lines = [f"* {result['cell']} at {result['corner']} on the {result['label']} netlist, "
             f"{result['late']} late, {result['cycles']} cycles, {result['seconds']:.1f} s, "
             f"{result['peak_mb']:.0f} MB"]
    numbers = result["figures"]
    for name in ("energy_fj", "ned_pct", "nsd_pct", "delay_ps", "delay_setup_ps",
                 "delay_cascade_ps"):
        lines.append(f"{name} = {numbers[name]:.4f}")
    for name, value in numbers.items():
        if name.startswith("pin_"):
            lines.append(f"{name} = {value:.4f}")
    for name, value in result["rails"].items():
        lines.append(f"{name} = {value:.4f}")
    for name, value in numbers.items():
        if name.startswith("thesis_"):
            lines.append(f"{name} = {value:.4f}")
    for vector, parts in result["split"].items():
        for part, value in parts.items():
            lines.append(f"vector_{vector}_{part.lower()}_fj = {value:.4f}")
    lines.append(f"* least pair {numbers['pair_least']}, greatest pair {numbers['pair_greatest']}")
    lines.append("* previous > vector: total, VPWR, CLK pin fJ; delay ps")
    for record in result["records"]:
        if record["section"] == "pairs" and record["measured"]:
            lines.append(f"*   {record['previous']} > {record['vector']}: "
                         f"{record['energy_fj']:.3f}, {record['vpwr_fj']:.3f}, "
                         f"{record['clk_fj']:.3f}; {record.get('delay_ps', math.nan):.1f}")
    if result["seconds"] > BUDGET_S or result["peak_mb"] > BUDGET_MB:
        lines.append(f"* over the session budget of {BUDGET_S} s and {BUDGET_MB} MB")
    return "\n".join(lines)
