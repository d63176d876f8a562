import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import and2_late_b as late_b  # noqa: E402
import and2_sizing as sizing  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = sizing.CORNERS["tt"]["vdd"]


def edited(name, changes):
    path = CASES / name
    pending = dict(changes)
    lines = []
    for line in path.read_text().splitlines():
        match = sizing.MEASUREMENT.match(line)
        if match and match.group(1) in pending:
            line = f"{match.group(1):<20}=  {pending.pop(match.group(1)):e}"
        lines.append(line)
    assert not pending, f"{name} has no measurement {sorted(pending)}"
    return "\n".join(lines), path


def sizing_values(**changes):
    return sizing.read_measurements(*edited("bench_and2_sizing_tt.txt", changes))


def late_b_values(**changes):
    return late_b.read_measurements(*edited("bench_and2_late_b_tt.txt", changes))


# SIZING: READING

def test_sizing_reads_canned_output():
    values = sizing_values()
    assert sizing.check_outputs(values, VDD) == pytest.approx(7.434979e-3)
    delay, energy = sizing.summarise(values)
    assert delay["01"] == pytest.approx(160.9587)
    assert energy["11"] == pytest.approx(67.3323)


def test_sizing_missing_measurement_fails():
    path = CASES / "bench_and2_sizing_missing.txt"
    with pytest.raises(SystemExit, match="energy_5 is missing"):
        sizing.read_measurements(path.read_text(), path)


def test_sizing_garbled_measurement_fails():
    path = CASES / "bench_and2_sizing_garbled.txt"
    with pytest.raises(SystemExit, match="delay_6 reads '1.6O9587e-10'"):
        sizing.read_measurements(path.read_text(), path)


# SIZING: OUTPUT LIMITS

@pytest.mark.parametrize("name", ["y_n_peak_1", "y_peak_4"])
def test_rising_peak_just_under_threshold_fails(name):
    values = sizing_values(**{name: 1.619})
    with pytest.raises(SystemExit, match="reached only 1.619 V"):
        sizing.check_outputs(values, VDD)


@pytest.mark.parametrize("name", ["y_n_peak_1", "y_peak_4"])
@pytest.mark.parametrize("peak", [1.62, 1.621])
def test_rising_peak_at_or_over_threshold_passes(name, peak):
    sizing.check_outputs(sizing_values(**{name: peak}), VDD)


@pytest.mark.parametrize("name", ["y_peak_1", "y_n_peak_4"])
def test_idle_peak_just_over_limit_fails(name):
    values = sizing_values(**{name: 0.181})
    with pytest.raises(SystemExit, match="rose to 0.181 V"):
        sizing.check_outputs(values, VDD)


@pytest.mark.parametrize("name", ["y_peak_1", "y_n_peak_4"])
def test_idle_peak_just_under_limit_passes(name):
    assert sizing.check_outputs(sizing_values(**{name: 0.179}), VDD) == 0.179


@pytest.mark.parametrize("delay", [0.0, 2.5e-9])
def test_delay_outside_evaluation_phase_fails(delay):
    values = sizing_values(delay_3=delay)
    with pytest.raises(SystemExit, match="outside the evaluation phase"):
        sizing.check_outputs(values, VDD)


@pytest.mark.parametrize("delay", [1e-12, 2.499e-9])
def test_delay_inside_evaluation_phase_passes(delay):
    sizing.check_outputs(sizing_values(delay_3=delay), VDD)


# SIZING: WORST, LEAST AND MEAN

@pytest.mark.parametrize("first, second", [(0.02, 0.01), (0.01, 0.02)])
def test_idle_peak_is_the_greatest(first, second):
    values = sizing_values(y_peak_1=first, y_n_peak_4=second)
    assert sizing.check_outputs(values, VDD) == 0.02


@pytest.mark.parametrize("first, second", [(170e-12, 150e-12), (150e-12, 170e-12)])
def test_vector_delay_is_the_worst_cycle(first, second):
    delay, _ = sizing.summarise(sizing_values(delay_2=first, delay_6=second))
    assert delay["01"] == pytest.approx(170.0)


@pytest.mark.parametrize("first, second", [(70e-15, 66e-15), (66e-15, 70e-15)])
def test_vector_energy_is_the_mean_of_cycles(first, second):
    _, energy = sizing.summarise(sizing_values(energy_1=first, energy_5=second))
    assert energy["00"] == pytest.approx(68.0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_worst_least_and_mean(order):
    vectors = sorted(set(sizing.VECTORS))[::order]
    delay = dict(zip(vectors, [130.0, 140.0, 150.0, 160.0]))
    energy = dict(zip(vectors, [60.0, 62.0, 70.0, 72.0]))
    assert sizing.figures(delay, energy) == pytest.approx({
        "delay_worst_ps": 160.0,
        "delay_least_ps": 130.0,
        "energy_mean_fj": 66.0,
        "energy_max_fj": 72.0,
        "energy_min_fj": 60.0,
    })


# LATE B

def test_late_b_passes_when_y_n_follows_b():
    late_b.check_outputs(late_b_values(), VDD)


def test_late_b_missing_measurement_fails():
    path = CASES / "bench_and2_late_b_missing.txt"
    with pytest.raises(SystemExit, match="b_2 missing or unreadable"):
        late_b.read_measurements(path.read_text(), path)


def test_late_b_garbled_measurement_fails():
    path = CASES / "bench_and2_late_b_garbled.txt"
    with pytest.raises(SystemExit, match="y_n_1 missing or unreadable"):
        late_b.read_measurements(path.read_text(), path)


@pytest.mark.parametrize("cycle", [1, 2])
@pytest.mark.parametrize("lead", [50e-12, 0.0])
def test_late_b_fails_when_y_n_does_not_wait_for_b(cycle, lead):
    b = late_b_values()[f"b_{cycle}"]
    values = late_b_values(**{f"y_n_{cycle}": b - lead})
    with pytest.raises(SystemExit, match=f"Y_N does not wait for B in cycle {cycle}"):
        late_b.check_outputs(values, VDD)


def test_late_b_y_just_over_limit_fails():
    values = late_b_values(y_peak=0.181)
    with pytest.raises(SystemExit, match="Y rose to 0.181 V"):
        late_b.check_outputs(values, VDD)


def test_late_b_y_just_under_limit_passes():
    late_b.check_outputs(late_b_values(y_peak=0.179), VDD)
