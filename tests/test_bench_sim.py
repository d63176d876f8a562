import importlib.util
import shutil
import subprocess

import pytest

from birail import bench, cdl, cell as cells, spice
from conftest import ROOT

CORNER = spice.CORNERS["tt"]
VDD = CORNER.vdd
CAPACITOR = 10e-15
SWITCHED = 10


# The measures are compared on the textbook AND2, whose schematic spreads by
# about 2 fJ between its extreme pairs. The library's network spreads by
# hundredths of a fJ, too little for a relative comparison of deviations.
TEXTBOOK = ROOT / "tests" / "cases" / "layout_and2_textbook.toml"


@pytest.fixture(scope="module")
def and2():
    return cells.read(TEXTBOOK)


@pytest.fixture(scope="module")
def schematic(and2, tmp_path_factory):
    return cdl.write(and2, tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def session(and2, schematic, tmp_path_factory):
    """The textbook AND2 schematic through the bench at tt, ordered pairs and setup vectors."""
    folder = tmp_path_factory.mktemp("bench")
    options = bench.Options(netlist=schematic, thesis=False, late="B")
    return bench.session(and2, CORNER, folder, options), folder


# HAND CALCULATION

def test_capacitor_reads_c_vdd_squared(tmp_path):
    pulses = [(1e-9 + index * 5e-9, 3.5e-9 + index * 5e-9) for index in range(SWITCHED)]
    stop = SWITCHED * 5e-9 + 1e-9
    deck = "\n".join([
        "hand check: 10 fF on a data driver chain",
        spice.header(CORNER),
        spice.OPTIONS,
        *bench.DRIVER_CELL,
        f"Vdrv vdrv 0 {VDD}",
        *bench.driver("a", pulses, VDD),
        f"Cload pin_a 0 {CAPACITOR}",
        ".save i(vpin_a)",
        f".tran 5p {stop * 1e9:g}n 0 5p",
        ".end",
    ]) + "\n"
    run = spice.run(deck, tmp_path, "capacitor", stop=stop)
    expected = SWITCHED * CAPACITOR * VDD ** 2

    assert bench.pin_energy(run.waves, "a", pulses, VDD) == pytest.approx(expected, rel=0.02)

    # a return-to-zero pin gives back over a period what it took
    net = VDD * spice.integral(run.waves, "i(vpin_a)", 0.5e-9, 0.5e-9 + SWITCHED * 5e-9)
    assert abs(net) < 0.05 * expected


# SECOND SIMULATION

def second_deck(pairs, late_rails, netlist):
    """AND2 schematic with its own driver chains: each pair is two cycles, the
    second measured by ngspice's .meas. Timing is written out here, apart from
    the bench's."""
    vectors = [vector for pair in pairs for vector in pair]
    first_edge = 2.5e-9
    rails = {pin: [] for pin in ("A", "A_N", "B", "B_N")}
    clock = []
    for index, vector in enumerate(vectors):
        edge = first_edge + index * 5e-9
        clock.append((edge, edge + 2.5e-9))
        for pin, value in vector.rails:
            if value:
                rise = edge + 150e-12 + (300e-12 if pin in late_rails else 0.0)
                rails[pin].append((rise, edge + 2.65e-9))

    def source(pin, pulses):
        """Ideal ramp, two inverters, then a 0 V ammeter into the pin."""
        node = pin.lower()
        points = ["0 0"]
        for rise, fall in pulses:
            points += [f"{rise * 1e9:.4f}n 0", f"{(rise + 60e-12) * 1e9:.4f}n {VDD}",
                       f"{fall * 1e9:.4f}n {VDD}", f"{(fall + 60e-12) * 1e9:.4f}n 0"]
        last = "4" if pin == "CLK" else "1"
        return "\n".join([f"Vs{node} s{node} 0 PWL({' '.join(points)})",
                          f"Xi{node} s{node} i{node} chain chain_inv_1",
                          f"Xo{node} i{node} o{node} chain chain_inv_{last}",
                          f"V{node} o{node} {node} 0"])

    lines = ["AND2 second simulation", spice.header(CORNER), spice.OPTIONS,
             f'.include "{netlist}"', f"Vvpwr vpwr 0 {VDD}", f"Vchain chain 0 {VDD}"]
    for size in (1, 4):
        lines += [f".subckt chain_inv_{size} in out supply",
                  f"XP out in supply supply sky130_fd_pr__pfet_01v8 w={0.84 * size:g} l=0.15",
                  f"XN out in 0 0 sky130_fd_pr__nfet_01v8 w={0.42 * size:g} l=0.15",
                  ".ends"]
    lines.append(source("CLK", clock))
    lines += [source(pin, pulses) for pin, pulses in rails.items()]
    lines += ["Xdut a a_n b b_n clk 0 0 vpwr vpwr y y_n birail__and2_1",
              "Cy y 0 4f", "Cy_n y_n 0 4f"]
    for number, (previous, vector) in enumerate(pairs):
        index = 2 * number + 1
        edge = first_edge + index * 5e-9
        start, stop = edge - 0.25e-9, edge + 4.75e-9
        lines.append(f".meas tran vpwr_{number} INTEG par('-{VDD}*i(vvpwr)') "
                     f"FROM={start * 1e9:.4f}n TO={stop * 1e9:.4f}n")
        pins = [("clk", (edge, edge + 2.5e-9))]
        pins += [(pin.lower(), next(pulse for pulse in rails[pin] if edge < pulse[0] < stop))
                 for pin, value in vector.rails if value]
        for pin, (rise, fall) in pins:
            lines.append(f".meas tran pin_{pin}_{number} INTEG par('{VDD}*i(v{pin})') "
                         f"FROM={rise * 1e9:.4f}n TO={fall * 1e9:.4f}n")
        last = max(vector.high(), key=lambda pin: pin in late_rails)
        output = "y" if vector.label == "11" else "y_n"
        lines.append(f".meas tran delay_{number} TRIG v({last.lower()}) VAL={VDD / 2} RISE=1 "
                     f"TD={edge * 1e9:.4f}n TARG v({output}) VAL={VDD / 2} RISE=1 "
                     f"TD={edge * 1e9:.4f}n")
    stop = first_edge + len(vectors) * 5e-9
    lines += [f".tran 5p {stop * 1e9:.4f}n 0 5p", ".end"]
    return "\n".join(lines) + "\n", stop


def second_simulation(result, folder, and2, netlist):
    by_label = {}
    for record in result["records"]:
        if record["section"] == "pairs" and record["measured"]:
            by_label[(record["previous"], record["vector"])] = record
    least = min(by_label.values(), key=lambda record: record["energy_fj"])
    greatest = max(by_label.values(), key=lambda record: record["energy_fj"])
    legal = {vector.label: vector for vector in bench.vectorsets.legal(and2)}
    pairs = [(legal[record["previous"]], legal[record["vector"]]) for record in (least, greatest)]
    deck, stop = second_deck(pairs, {"B", "B_N"}, netlist)
    run = spice.run(deck, folder, "second", raw=False)

    measured = {}
    for line in run.log.splitlines():
        fields = line.replace("=", " = ").split()
        if len(fields) >= 3 and fields[1] == "=":
            try:
                measured[fields[0].lower()] = float(fields[2])
            except ValueError:
                continue
    energies, delays = [], []
    for number in range(2):
        parts = [value for key, value in measured.items()
                 if key.endswith(f"_{number}") and not key.startswith("delay")]
        assert f"delay_{number}" in measured, f"no delay_{number} in {folder}/second.log"
        energies.append(sum(parts) * 1e15)
        delays.append(measured[f"delay_{number}"] * 1e12)
    return (least, greatest), energies, delays


def compare(records, energies, delays):
    """Bench against the second simulation: each energy and delay within 5%,
    and the deviation of the two pairs within 5% of itself."""
    faults = []
    for record, energy, delay in zip(records, energies, delays):
        if abs(record["energy_fj"] - energy) > 0.05 * energy:
            faults.append(f"energy {record['energy_fj']:.2f} against {energy:.2f} fJ")
        if abs(record["delay_ps"] - delay) > 0.05 * delay:
            faults.append(f"delay {record['delay_ps']:.1f} against {delay:.1f} ps")
    ours = (records[1]["energy_fj"] - records[0]["energy_fj"]) / records[1]["energy_fj"]
    theirs = (energies[1] - energies[0]) / energies[1]
    if abs(ours - theirs) > 0.05 * abs(theirs):
        faults.append(f"deviation {ours * 100:.3f} against {theirs * 100:.3f}%")
    return faults


@pytest.fixture(scope="module")
def second(session, and2, schematic, tmp_path_factory):
    result, _ = session
    return second_simulation(result, tmp_path_factory.mktemp("second"), and2, schematic)


def test_bench_agrees_with_second_simulation(second):
    records, energies, delays = second
    for record, energy, delay in zip(records, energies, delays):
        print(f"{record['previous']} > {record['vector']}: bench {record['energy_fj']:.3f} fJ "
              f"{record['delay_ps']:.1f} ps, second {energy:.3f} fJ {delay:.1f} ps")
    assert compare(records, energies, delays) == []


@pytest.mark.parametrize("patch, figure", [
    ("bug_output_falling_edge.patch", "delay"),
    ("bug_pin_charge_while_low.patch", "energy"),
])
def test_planted_bug_is_caught(patch, figure, and2, session, second, tmp_path):
    result, folder = session
    copy = tmp_path / "birail"
    shutil.copytree(ROOT / "birail", copy)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location("patched_bench", copy / "bench.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)

    legal = patched.vectorsets.legal(and2)
    cycles = patched.plan(and2, legal, thesis=False)
    waves = spice.read_raw(folder / "vectors.raw")
    records, _ = patched.measure(and2, cycles, waves, VDD, patched.late_rails(and2, "B"))
    chosen = []
    for wanted in second[0]:
        chosen.append(next(record for record in records if record["section"] == "pairs"
                           and record["measured"] and record["previous"] == wanted["previous"]
                           and record["vector"] == wanted["vector"]))
    faults = compare(chosen, second[1], second[2])
    assert any(fault.startswith(figure) for fault in faults)


# PIN CHARGE AGAINST THE DRIVER'S SUPPLY

def test_pin_charge_against_driver_supply(session):
    result, _ = session
    numbers = result["figures"]
    difference = numbers["pin_a_supply_difference_pct"]
    print(f"pin A: {numbers['pin_a_charge_fj']:.3f} fJ by pin charge, "
          f"{numbers['pin_a_supply_fj']:.3f} fJ by its driver's supply, {difference:+.1f}%")
    assert abs(difference) < 20
