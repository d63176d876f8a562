import json
import subprocess
import tomllib

import pytest

from birail import bench, cell, cli, rails
from birail.rails import RailError
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "rails_cell.spice"
DESCRIPTION = CASES / "rails_cell.toml"

TINY = """
cell = "case__tiny_1"
short = "tiny"
kind = "precharge"
ports = ["A", "A_N", "VGND", "VNB", "VPWR", "Y", "Y_N"]

[[device]]
name = "MNt"
type = "nfet"
drain = "Y"
gate = "A"
source = "VGND"
seed = 0.42

[[device]]
name = "MNf"
type = "nfet"
drain = "Y_N"
gate = "A_N"
source = "zf"
seed = 0.42

[[pair]]
true = "MNt"
false = "MNf"
"""


def description(pairs=None, drains=None):
    data = tomllib.loads(DESCRIPTION.read_text())
    if pairs is not None:
        data["pair"] = [{"true": true, "false": false} for true, false in pairs]
    for device in data["device"]:
        device["drain"] = (drains or {}).get(device["name"], device["drain"])
    return cell.parse(data, "case")


def variant(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "case__rails_1.spice"
    path.write_text(text.replace(old, new))
    return path


def by_true(result, net):
    return next(pair for pair in result["pairs"] if pair["true"] == net)


# PAIRS

def test_pairs_of_and2():
    assert rails.net_pairs(cell.load("and2")) == [("st", "sf"), ("wt", "wf"), ("Y", "Y_N"), ("m1", "p1"), ("p2", "m2")]


def test_pairs_of_case_drop_repeats():
    # MNa and MNan name wt/wf again and share z
    assert rails.net_pairs(description()) == [("st", "sf"), ("wt", "wf"), ("Y", "Y_N")]


def test_pairs_keep_first_orientation():
    pairs = [("MNx_f", "MNx_t"), ("MPpre_t", "MPpre_f"), ("MPy", "MPyn")]
    assert rails.net_pairs(description(pairs)) == [("sf", "st"), ("wf", "wt"), ("Y", "Y_N")]


def test_pairs_skip_supplies(tmp_path):
    path = tmp_path / "tiny.toml"
    path.write_text(TINY)
    assert rails.net_pairs(cell.read(path)) == [("Y", "Y_N")]


def test_no_pairs():
    with pytest.raises(RailError, match=r"no \[\[pair\]\] devices"):
        rails.net_pairs(description(pairs=[]))


def test_pairs_naming_no_nets():
    with pytest.raises(RailError, match="name no pair of nets"):
        rails.net_pairs(description([("MNa", "MNan")], {"MNan": "wt"}))


# CAPACITANCE

def test_hand_netlist():
    result = rails.summary(description(), NETLIST)
    st, wt, y = by_true(result, "st"), by_true(result, "wt"), by_true(result, "Y")
    assert (st["true_ff"], st["false_ff"]) == pytest.approx((2.4504, 2.18))
    assert (st["heavier"], st["difference_ff"]) == ("st", pytest.approx(0.2704))
    assert (wt["true_ff"], wt["false_ff"]) == pytest.approx((0.65, 0.7804))
    assert (wt["heavier"], wt["difference_ff"]) == ("wf", pytest.approx(-0.1304))
    assert (y["true_ff"], y["false_ff"], y["heavier"]) == (2.0, pytest.approx(2.0004), "equal")

    assert result["rails"]["wt"]["ground_ff"] == pytest.approx(0.4)
    assert result["rails"]["wf"]["ground_ff"] == pytest.approx(0.5)
    assert result["rails"]["st"]["coupling_ff"] == pytest.approx(
        {"sf": 0.3, "VPWR": 0.1, "wt": 0.05, "wf": 0.0004, "Y": 0.5})


def test_totals_agree_with_bench():
    result = rails.summary(description(), NETLIST)
    totals = bench.rail_capacitance(NETLIST.read_text(), "case__rails_1")
    for net, rail in result["rails"].items():
        assert rail["total_ff"] == pytest.approx(totals[net] * 1e15)


@pytest.mark.parametrize("value, pick", [
    ("1.5006f", "Y_N"), ("1.5004f", "equal"), ("1.4996f", "equal"), ("1.4994f", "Y"),
])
def test_equal_limit(tmp_path, value, pick):
    path = variant(tmp_path, "C13 Y_N VGND 1.5004f", f"C13 Y_N VGND {value}")
    assert by_true(rails.summary(description(), path), "Y")["heavier"] == pick


def test_couplings_over_the_limit():
    # st-wf of 0.0004 fF against no sf-wt: the cross row is left out
    rows = rails.summary(description(), NETLIST)["couplings"]
    assert [(row["pairs"], row["side"], row["first"], row["second"], row["heavier"])
            for row in rows] == [
        (["st/sf", "wt/wf"], "same", "st-wt", "sf-wf", "sf-wf"),
        (["st/sf", "Y/Y_N"], "same", "st-Y", "sf-Y_N", "equal"),
    ]
    assert (rows[0]["first_ff"], rows[0]["second_ff"]) == pytest.approx((0.05, 0.08))


def test_table():
    lines = rails.table(rails.summary(description(), NETLIST)).splitlines()
    assert lines[1:5] == [
        "true  total  false  total  heavier     by",
        "st    2.450  sf     2.180  st       0.270",
        "wt    0.650  wf     0.780  wf       0.130",
        "Y     2.000  Y_N    2.000  equal",
    ]
    assert lines[6:] == [
        "pairs        side  first     fF  second     fF  heavier     by",
        "st/sf wt/wf  same  st-wt  0.050  sf-wf   0.080  sf-wf    0.030",
        "st/sf Y/Y_N  same  st-Y   0.500  sf-Y_N  0.500  equal",
    ]


def test_extracted_writes_json(tmp_path):
    (tmp_path / "case__rails_1.spice").write_text(NETLIST.read_text())
    printed = rails.extracted(description(), tmp_path)
    kept = json.loads((tmp_path / "case__rails_1.rails.json").read_text())
    assert printed == rails.table(kept)
    assert [(pair["true"], pair["false"]) for pair in kept["pairs"]] == [
        ("st", "sf"), ("wt", "wf"), ("Y", "Y_N")]


# FAILURES

def test_missing_netlist(tmp_path):
    with pytest.raises(RailError, match="no netlist at"):
        rails.summary(description(), tmp_path / "case__rails_1.spice")


def test_missing_subckt(tmp_path):
    path = variant(tmp_path, ".subckt case__rails_1", ".subckt case__other_1")
    with pytest.raises(RailError, match="no complete subcircuit case__rails_1"):
        rails.summary(description(), path)


@pytest.mark.parametrize("line", ["C99 st VGND", "C99 st VGND lots", "C99 st st 1f"])
def test_garbled_capacitor(tmp_path, line):
    path = variant(tmp_path, ".ends", f"{line}\n.ends")
    with pytest.raises(RailError, match=f"garbled capacitor line: {line}$"):
        rails.summary(description(), path)


def test_unknown_pair_net():
    with pytest.raises(RailError, match="rail out of case__rails_1 is on no device line"):
        rails.summary(description(drains={"MPy": "out", "MPyn": "out_n"}), NETLIST)


def test_rail_without_capacitor(tmp_path):
    path = variant(tmp_path, "C13 Y_N VGND 1.5004f\n", "")
    path.write_text(path.read_text().replace("C15 Y_N sf 0.5f\n", ""))
    with pytest.raises(RailError, match="rail Y_N of case__rails_1 touches no capacitor"):
        rails.summary(description(), path)


# COMMAND LINE

@pytest.fixture
def extract(tmp_path, monkeypatch):
    """birail extract with signoff's run stood in for; the extraction is the case's netlist."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "case__rails_1.spice").write_text(NETLIST.read_text())
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(cli, "write_views", lambda cell, table: None)
    monkeypatch.setattr(cli.shutil, "which", lambda name: f"/bin/{name}")
    monkeypatch.setattr(cli.subprocess, "run",
                        lambda command, cwd: subprocess.CompletedProcess(command, 0))
    return folder


def test_extract_prints_and_keeps_the_table(extract, capsys):
    assert cli.main(["extract", str(DESCRIPTION)]) == 0
    assert "st    2.450  sf     2.180  st       0.270" in capsys.readouterr().out
    assert (extract / "case__rails_1.rails.json").is_file()


def test_extract_fails_without_the_netlist(extract, capsys):
    (extract / "case__rails_1.spice").unlink()
    assert cli.main(["extract", str(DESCRIPTION)]) == 1
    assert "birail: no netlist at" in capsys.readouterr().err
