import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import and2_sizing as sizing  # noqa: E402

TEMPLATE = sizing.ROOT / "benches" / "and2_late_b.sp"
RUNS = sizing.ROOT / "build" / "and2_late_b"
NAMES = ("a_n_1", "b_1", "y_n_1", "a_n_2", "b_2", "y_n_2", "y_peak")


def fail(message):
    sys.exit(f"and2_late_b: {message}")


def read_measurements(text, log):
    found = {match.group(1).lower(): match.group(2)
             for match in map(sizing.MEASUREMENT.match, text.splitlines()) if match}
    values = {}
    for name in NAMES:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            fail(f"measurement {name} missing or unreadable, see {log}")
    return values


def check_outputs(values, vdd):
    if values["y_peak"] > 0.1 * vdd:
        fail(f"Y rose to {values['y_peak']:.3f} V for (A,B) = 01")
    for cycle in (1, 2):
        if values[f"y_n_{cycle}"] <= values[f"b_{cycle}"]:
            fail(f"Y_N does not wait for B in cycle {cycle}")


def main():
    parser = argparse.ArgumentParser(description="Y_N of birail__and2_1 when B arrives after A_N")
    parser.add_argument("corner", choices=sorted(sizing.CORNERS))
    corner = parser.parse_args().corner
    settings = sizing.CORNERS[corner]
    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)

    deck = sizing.write_deck(corner, folder, TEMPLATE)
    text, log = sizing.run_ngspice(deck, folder)
    values = read_measurements(text, log)

    for cycle in (1, 2):
        lead = (values[f"b_{cycle}"] - values[f"a_n_{cycle}"]) * 1e12
        after_b = (values[f"y_n_{cycle}"] - values[f"b_{cycle}"]) * 1e12
        after_a_n = (values[f"y_n_{cycle}"] - values[f"a_n_{cycle}"]) * 1e12
        print(f"cycle {cycle}: B {lead:.0f} ps after A_N; Y_N rises {after_a_n:.1f} ps after A_N "
              f"and {after_b:.1f} ps after B")
    check_outputs(values, settings["vdd"])
    print("Y_N waits for B")


if __name__ == "__main__":
    main()
