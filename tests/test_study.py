import importlib.util

import pytest

from conftest import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("and2_study")
causes = load("and2_causes")


# NETWORK TABLE

def run(extra, ned, status="ok", corner="tt"):
    return {"candidate": "textbook", "devices": "17", "netlist": "diffusion", "corner": corner,
            "late": "B", "extra": extra, "status": status, "energy_fj": "70.0",
            "ned_pct": str(ned), "delay_ps": "127"}


@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_table_keeps_the_worst_imbalance(first, second):
    rows = [run("wt+0.4fF", first), run("wf+0.4fF", second)]
    line = study.summary(rows)[0]
    assert line[4] == ("3.00 (wf)" if second > first else "3.00 (wt)")


def test_table_names_the_nets_that_fail():
    rows = [run("wt+0.4fF", 1.0), run("st+0.4fF", "", status="fails function")]
    assert study.summary(rows)[0][4] == "fails (st)"


def test_table_marks_a_corner_not_run():
    assert study.summary([run("", 1.0)])[0][7] == "not run"


# CAUSES

def record(previous, vector, energy, vpwr_evaluation, q_wt):
    return {"section": "pairs", "measured": True, "previous": previous, "vector": vector,
            "energy_fj": energy, "vpwr_fj": energy - 30, "vpwr_evaluation_fj": vpwr_evaluation,
            "vpwr_precharge_fj": energy - 30 - vpwr_evaluation, "clk_fj": 21.0, "A_fj": 5.0,
            "A_N_fj": 0.0, "q_wt_precharge_fc": q_wt, "q_wf_precharge_fc": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_causes_take_the_extreme_pairs(order):
    found = [record("01", "10", 100.0, 25.0, 3.0), record("01", "01", 99.0, 24.5, 2.5),
             record("01", "11", 95.0, 23.0, 2.0)][::order]
    least, greatest, total, rows = causes.causes({"records": found}, 1.8)
    assert (least["vector"], greatest["vector"], total) == ("11", "10", 5.0)
    parts = {name: value for name, _, value in rows}
    assert parts["VPWR in evaluation"] == pytest.approx(2.0)
    assert parts["wt and wf in precharge"] == pytest.approx(1.8)


def test_causes_refuse_a_run_without_node_charges():
    bare = record("01", "10", 100.0, 25.0, 3.0)
    del bare["q_wt_precharge_fc"], bare["q_wf_precharge_fc"]
    with pytest.raises(SystemExit, match="no node charges"):
        causes.causes({"records": [bare]}, 1.8)
    with pytest.raises(SystemExit, match="no measured pair"):
        causes.causes({"records": []}, 1.8)
