import os

import pytest

from birail import bench, cell, vectors
from birail.bench import BenchError
from conftest import ROOT

NETLIST = ROOT / "tests" / "cases" / "bench_unit_cell.spice"
HEADER = ".SUBCKT case_sense CLK st sf wt wf VGND VPWR"


def netlist():
    return NETLIST.read_text()


def and2():
    return cell.load("and2")


def legal():
    return {vector.label: vector for vector in vectors.legal(and2())}


def fields(line):
    return dict(field.split("=", 1) for field in line.split() if "=" in field)


def line_of(text, instance):
    return next(line for line in text.splitlines() if line.startswith(f"{instance} "))


def pair(previous, vector, energy, delay=None, measured=True):
    record = {"section": "pairs", "timing": "cascade", "measured": measured,
              "previous": previous, "vector": vector, "energy_fj": energy}
    if delay is not None:
        record["delay_ps"] = delay
    return record


def records():
    return [
        pair("00", "00", 500.0, delay=90.0, measured=False),
        pair("00", "01", 100.0, delay=120.0),
        pair("01", "00", 98.0, delay=150.0),
        {"section": "zeros", "timing": "cascade", "measured": False, "energy_fj": 1000.0},
        {"section": "zeros", "timing": "cascade", "measured": True, "energy_fj": 50.0},
        {"section": "zeros", "timing": "cascade", "measured": True, "energy_fj": 70.0},
        {"section": "zeros_gated", "timing": "cascade", "measured": True, "energy_fj": 10.0},
        {"section": "setup", "timing": "setup", "measured": True, "delay_ps": 200.0},
        {"section": "setup", "timing": "setup", "measured": True, "delay_ps": 80.0},
    ]


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("2e-16", 2e-16), ("3meg", 3e6), ("0.4F", 0.4e-15), ("0.84", 0.84),
    ("3M", 3e-3), ("-2p", -2e-12), (" 1.2u ", 1.2e-6), ("1.5fF", 1.5e-15),
])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "f1.5", "-"])
def test_spice_number_garbled(text):
    with pytest.raises(BenchError, match="is not a SPICE number"):
        bench.spice_number(text)


@pytest.mark.parametrize("text", ["1.2.3f", "."])
def test_spice_number_with_stray_points(text):
    with pytest.raises(BenchError, match="is not a SPICE number"):
        bench.spice_number(text)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_and_least(values):
    assert bench.worst(values) == 2.0
    assert bench.least(values) == 1.0


@pytest.mark.parametrize("energies", [[100.0, 98.0], [98.0, 100.0]])
def test_deviation_hand_values(energies):
    ned, nsd = bench.deviation(energies)
    assert ned == pytest.approx(2.0)
    assert nsd == pytest.approx(100 / 99)


def test_deviation_of_equal_energies():
    assert bench.deviation([50.0, 50.0, 50.0]) == (0.0, 0.0)


@pytest.mark.parametrize("energies", [[100.0], []])
def test_deviation_needs_two_energies(energies):
    with pytest.raises(BenchError, match="two energies or more"):
        bench.deviation(energies)


@pytest.mark.parametrize("energies", [[100.0, 0.0], [0.0, 100.0], [100.0, -1.0], [-1.0, 100.0]])
def test_deviation_energy_not_positive(energies):
    with pytest.raises(BenchError, match="is not positive"):
        bench.deviation(energies)


def test_deviation_least_positive_energy():
    ned, _ = bench.deviation([1e-9, 100.0])
    assert ned == pytest.approx(100.0)


# NETLIST

def test_subckt():
    start, end, ports = bench.subckt(netlist(), "case_sense")
    lines = netlist().splitlines()
    assert lines[start] == HEADER
    assert lines[end] == ".ENDS case_sense"
    assert ports == ["CLK", "st", "sf", "wt", "wf", "VGND", "VPWR"]


def test_subckt_without_ends():
    with pytest.raises(BenchError, match="no complete subcircuit case_sense"):
        bench.subckt(netlist().replace(".ENDS case_sense", ""), "case_sense")


def test_subckt_absent():
    with pytest.raises(BenchError, match="no complete subcircuit case_other"):
        bench.subckt(netlist(), "case_other")


def test_subckt_ports_on_a_continuation_line():
    text = netlist().replace(HEADER, ".SUBCKT case_sense CLK st sf\n+ wt wf VGND VPWR")
    assert bench.subckt(text, "case_sense")[2] == ["CLK", "st", "sf", "wt", "wf", "VGND", "VPWR"]


def test_devices():
    assert bench.devices(netlist(), "case_sense") == [
        ("XMPpre_t", "st", "CLK", "VPWR", "sky130_fd_pr__pfet_01v8", 0.55),
        ("XMPpre_f", "sf", "CLK", "VPWR", "sky130_fd_pr__pfet_01v8", 0.55),
        ("XMNx_t", "st", "sf", "wt", "sky130_fd_pr__nfet_01v8", 0.84),
        ("XMNx_f", "sf", "st", "wf", "sky130_fd_pr__nfet_01v8", 0.84),
    ]


def test_device_without_width():
    text = netlist().replace("w=0.84 l=0.15 ad=0.2", "l=0.15 ad=0.2")
    with pytest.raises(BenchError, match="garbled device line: XMNx_t"):
        bench.devices(text, "case_sense")


def test_device_with_garbled_width():
    with pytest.raises(BenchError, match="'wide' is not a SPICE number"):
        bench.devices(netlist().replace("W=0.84", "W=wide"), "case_sense")


def test_subckt_without_devices():
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("XM"))
    with pytest.raises(BenchError, match="holds no device of the kit"):
        bench.devices(text, "case_sense")


def test_rail_capacitance_counts_coupling_on_both_nets():
    totals = bench.rail_capacitance(netlist(), "case_sense")
    assert set(totals) == {"st", "sf", "wt", "VGND"}
    assert totals["st"] == pytest.approx(1.8e-15)
    assert totals["sf"] == pytest.approx(1.5e-15)
    assert totals["wt"] == pytest.approx(0.2e-15)
    assert totals["VGND"] == pytest.approx(2.9e-15)


def test_rail_capacitance_garbled_line():
    with pytest.raises(BenchError, match="garbled capacitor line: C2 st sf"):
        bench.rail_capacitance(netlist().replace("C2 st sf 0.3f", "C2 st sf"), "case_sense")


def test_rail_deltas():
    deltas = bench.rail_deltas(netlist(), "case_sense")
    assert deltas["rail_delta_st_sf_ff"] == pytest.approx(0.3)
    assert deltas["rail_delta_wt_wf_ff"] == pytest.approx(0.2)
    assert deltas["rail_delta_y_y_n_ff"] == 0.0


# PREPARE

def test_prepare_without_options_keeps_the_netlist():
    assert bench.prepare(netlist(), "case_sense", bench.Options()) == netlist()


@pytest.mark.parametrize("instance, width", [("XMPpre_t", 0.55), ("XMNx_f", 0.84)])
def test_prepare_adds_diffusion(instance, width):
    text = bench.prepare(netlist(), "case_sense", bench.Options(diffusion=True))
    found = fields(line_of(text, instance))
    assert float(found["ad"]) == float(found["as"]) == pytest.approx(0.29 * width, abs=1e-4)
    assert float(found["pd"]) == float(found["ps"]) == pytest.approx(2 * (width + 0.29), abs=1e-4)


def test_prepare_keeps_given_diffusion():
    text = bench.prepare(netlist(), "case_sense", bench.Options(diffusion=True))
    assert line_of(text, "XMNx_t") == line_of(netlist(), "XMNx_t")
    assert line_of(text, "XMN") == line_of(netlist(), "XMN")


def test_prepare_adds_capacitance_before_ends():
    text = bench.prepare(netlist(), "case_sense", bench.Options(extra={"wf": 2e-15, "st": 1e-15}))
    lines = text.splitlines()
    end = lines.index(".ENDS case_sense")
    assert lines[end - 2:end] == ["Cbench_st st VGND 1e-15", "Cbench_wf wf VGND 2e-15"]
    assert lines.index(".ends case_buffer") == 3


def test_prepare_capacitance_on_absent_net():
    with pytest.raises(BenchError, match="no net wx in case_sense"):
        bench.prepare(netlist(), "case_sense", bench.Options(extra={"wx": 1e-15}))


@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_prepare_capacitance_not_positive(value):
    with pytest.raises(BenchError, match="must be positive"):
        bench.prepare(netlist(), "case_sense", bench.Options(extra={"wf": value}))


# PLAN

def test_plan_pairs():
    cycles = bench.plan(and2(), vectors.legal(and2()))
    pairs = [cycle for cycle in cycles if cycle.section == "pairs"]
    assert len(pairs) == 17
    assert [cycle.index for cycle in pairs] == list(range(17))
    assert not pairs[0].measured and pairs[0].previous is None
    measured = [(cycle.previous.label, cycle.vector.label) for cycle in pairs[1:]]
    assert all(cycle.measured and cycle.clocked for cycle in pairs[1:])
    assert sorted(measured) == sorted((first, second) for first in legal() for second in legal())


def test_plan_thesis_sections():
    cycles = bench.plan(and2(), vectors.legal(and2()))
    for name in ("alternating", "every_second", "zeros", "ones"):
        for section, clocked in ((name, True), (f"{name}_gated", False)):
            found = [cycle for cycle in cycles if cycle.section == section]
            assert [cycle.measured for cycle in found] == [False, True, True, True, True]
            assert {cycle.clocked for cycle in found} == {clocked}
            assert found[0].vector == found[-1].vector
            assert {cycle.timing for cycle in found} == {"cascade"}


def test_plan_setup_at_the_end():
    cycles = bench.plan(and2(), vectors.legal(and2()))
    assert len(cycles) == 17 + 8 * 5 + 1 + 4
    lead_in, setup = cycles[-5], cycles[-4:]
    assert (lead_in.section, lead_in.timing, lead_in.measured) == ("setup", "cascade", False)
    assert [cycle.vector.label for cycle in setup] == ["00", "01", "10", "11"]
    assert all(cycle.timing == "setup" and cycle.clocked and cycle.measured for cycle in setup)


def test_plan_without_thesis():
    cycles = bench.plan(and2(), vectors.legal(and2()), thesis=False)
    assert [cycle.section for cycle in cycles] == ["pairs"] * 17 + ["setup"] * 5
    assert [cycle.index for cycle in cycles] == list(range(22))


def test_cycle_edge_and_window():
    cycle = bench.Cycle(2, "pairs", "cascade", legal()["11"], None, True, True)
    assert cycle.edge == pytest.approx(12.5e-9)
    assert cycle.window == pytest.approx((12.25e-9, 17.25e-9))


# RAIL PULSES

def cycle_of(timing, label="11", index=2):
    return bench.Cycle(index, "case", timing, legal()[label], None, True, True)


def test_rail_pulse_cascade():
    rise, fall = bench.rail_pulse(cycle_of("cascade"), "A", {"B", "B_N"})
    assert rise == pytest.approx(12.5e-9 + 150e-12)
    assert fall == pytest.approx(12.5e-9 + 2.5e-9 + 150e-12)


def test_rail_pulse_cascade_late_input():
    rise, fall = bench.rail_pulse(cycle_of("cascade"), "B", {"B", "B_N"})
    assert rise == pytest.approx(12.5e-9 + 450e-12)
    assert fall == pytest.approx(12.5e-9 + 2.5e-9 + 150e-12)


def test_rail_pulse_setup():
    for pin in ("A", "B"):
        rise, fall = bench.rail_pulse(cycle_of("setup"), pin, {"B", "B_N"})
        assert rise == pytest.approx(12.5e-9 - 2.5e-9 + 1.0e-9)
        assert fall == pytest.approx(12.5e-9 + 2.5e-9 + 0.3e-9)


@pytest.mark.parametrize("timing", ["cascade", "setup"])
def test_rail_pulse_low_rail(timing):
    assert bench.rail_pulse(cycle_of(timing), "A_N", {"B", "B_N"}) is None
    assert bench.rail_pulse(cycle_of(timing, "01"), "A", {"B", "B_N"}) is None


def test_clock_pulse():
    assert bench.clock_pulse(cycle_of("cascade")) == pytest.approx((12.5e-9, 15e-9))
    gated = bench.Cycle(2, "zeros_gated", "cascade", legal()["00"], None, False, True)
    assert bench.clock_pulse(gated) is None


@pytest.mark.parametrize("late, rails", [("B", {"B", "B_N"}), ("A", {"A", "A_N"})])
def test_late_rails(late, rails):
    assert bench.late_rails(and2(), late) == rails


@pytest.mark.parametrize("late", ["C", "B_N", "CLK", ""])
def test_late_rails_unknown_pin(late):
    with pytest.raises(BenchError, match="is not one of \\['A', 'B'\\]"):
        bench.late_rails(and2(), late)


# FIGURES

@pytest.mark.parametrize("order", [1, -1])
def test_figures(order):
    result = bench.figures(records()[::order])
    assert result["energy_fj"] == pytest.approx(99.0)
    assert result["ned_pct"] == pytest.approx(2.0)
    assert result["nsd_pct"] == pytest.approx(100 / 99)
    assert result["delay_ps"] == 200.0
    assert result["delay_setup_ps"] == 200.0
    assert result["delay_cascade_ps"] == 150.0
    assert result["pair_least"] == "01>00"
    assert result["pair_greatest"] == "00>01"
    assert result["thesis_zeros_fj"] == pytest.approx(60.0)
    assert result["thesis_zeros_gated_fj"] == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_worst_delay_in_a_pair(order):
    given = records()
    given[2]["delay_ps"] = 250.0
    result = bench.figures(given[::order])
    assert result["delay_ps"] == result["delay_cascade_ps"] == 250.0
    assert result["delay_setup_ps"] == 200.0


def test_figures_without_a_measured_pair():
    given = [record for record in records() if record["section"] != "pairs" or not record["measured"]]
    with pytest.raises(BenchError, match="no ordered pair was measured"):
        bench.figures(given)


def test_figures_without_a_delay():
    given = [{key: value for key, value in record.items() if key != "delay_ps"}
             for record in records()]
    with pytest.raises(BenchError, match="no delay was measured"):
        bench.figures(given)


def test_figures_without_a_setup_delay():
    given = [record for record in records() if record["section"] != "setup"]
    with pytest.raises(BenchError, match="setup"):
        bench.figures(given)


def test_split_means_per_vector():
    given = [
        {**pair("01", "00", 9.0), "vpwr_fj": 6.0, "clk_fj": 1.0, "A_fj": 2.0, "B_fj": 0.0},
        {**pair("11", "00", 9.0), "vpwr_fj": 8.0, "clk_fj": 3.0, "A_fj": 0.0, "B_fj": 4.0},
        {**pair("00", "11", 9.0), "vpwr_fj": 5.0, "clk_fj": 2.0, "A_fj": 1.0, "B_fj": 1.0},
        {**pair("00", "00", 9.0, measured=False), "vpwr_fj": 99.0, "clk_fj": 99.0,
         "A_fj": 99.0, "B_fj": 99.0},
    ]
    assert bench.split(given, ["A", "B"]) == {
        "00": {"vpwr": 7.0, "clk": 2.0, "A": 1.0, "B": 2.0},
        "11": {"vpwr": 5.0, "clk": 2.0, "A": 1.0, "B": 1.0},
    }


# EXTRACTION AGAINST ITS DESCRIPTION

@pytest.fixture
def extraction(tmp_path, monkeypatch):
    description = cell.load("and2")
    copy = tmp_path / "and2.toml"
    copy.write_text(description.source.read_text())
    description.source = copy
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    monkeypatch.setattr(bench, "BUILD", tmp_path / "build")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    return description, folder / f"{description.name}.spice"


def test_extraction_newer_than_description(extraction):
    description, netlist = extraction
    netlist.write_text("* extracted\n")
    stamp = description.source.stat().st_mtime
    os.utime(netlist, (stamp + 1, stamp + 1))
    assert bench.netlist_for(description, bench.Options()) == netlist


def test_extraction_older_than_description(extraction):
    description, netlist = extraction
    netlist.write_text("* extracted\n")
    stamp = description.source.stat().st_mtime
    os.utime(netlist, (stamp - 1, stamp - 1))
    with pytest.raises(BenchError, match="is older than"):
        bench.netlist_for(description, bench.Options())
