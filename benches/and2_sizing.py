import argparse
import os
import re
import statistics
import string
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "and2_sizing.sp"
NETLIST = ROOT / "build" / "extracted" / "birail__and2_1.spice"
RUNS = ROOT / "build" / "and2_sizing"

CORNERS = {
    "tt": {"section": "tt", "vdd": 1.8, "temp": 25},
    "ss": {"section": "ss", "vdd": 1.6, "temp": 100},
}

# Vector (A, B) of cycles 1 to 8, in the order the deck drives them
VECTORS = ["00", "01", "10", "11", "00", "01", "10", "11"]
HALF_PERIOD_PS = 2500.0
TIMEOUT_S = 300

MEASUREMENT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def fail(message):
    sys.exit(f"and2_sizing: {message}")


def write_deck(corner, folder, template=TEMPLATE):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        fail(f"no model library at {library}")
    if not NETLIST.is_file():
        fail(f"no extracted netlist at {NETLIST}; run "
             "'signoff extract signoff/birail.toml birail__and2_1' first")

    settings = CORNERS[corner]
    deck = string.Template(template.read_text()).substitute(
        CORNER=corner,
        PDK_ROOT=pdk_root,
        SECTION=settings["section"],
        NETLIST=NETLIST,
        VDD=settings["vdd"],
        TEMP=settings["temp"],
    )
    path = folder / template.name
    path.write_text(deck)
    return path


def run_ngspice(deck, folder):
    log = folder / "ngspice.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
            text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        fail("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        fail(f"ngspice ran longer than {TIMEOUT_S} s in {folder}")
    text = result.stdout + result.stderr
    log.write_text(text)

    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")
    # ngspice can exit 0 after aborting a transient, so the log is read too
    if "timestep too small" in text.lower():
        fail(f"ngspice aborted the transient (Timestep too small), see {log}")
    if "failed" in text:
        fail(f"a measurement failed, see {log}")
    return text, log


def read_measurements(text, log):
    found = {}
    for line in text.splitlines():
        match = MEASUREMENT.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)

    values = {}
    for cycle in range(1, len(VECTORS) + 1):
        for name in ("delay", "energy", "y_peak", "y_n_peak"):
            key = f"{name}_{cycle}"
            if key not in found:
                fail(f"measurement {key} is missing, see {log}")
            try:
                values[key] = float(found[key])
            except ValueError:
                fail(f"measurement {key} reads '{found[key]}', see {log}")
    return values


def check_outputs(values, vdd):
    idle_peak = 0.0
    for cycle, vector in enumerate(VECTORS, start=1):
        rising, idle = ("Y", "Y_N") if vector == "11" else ("Y_N", "Y")
        rising_peak = values[f"{rising.lower()}_peak_{cycle}"]
        quiet_peak = values[f"{idle.lower()}_peak_{cycle}"]
        delay_ps = values[f"delay_{cycle}"] * 1e12

        if rising_peak < 0.9 * vdd:
            fail(f"{rising} reached only {rising_peak:.3f} V in cycle {cycle} "
                 f"(vector {vector})")
        if quiet_peak > 0.1 * vdd:
            fail(f"{idle} rose to {quiet_peak:.3f} V in cycle {cycle} "
                 f"(vector {vector}), where only {rising} should rise")
        if not 0.0 < delay_ps < HALF_PERIOD_PS:
            fail(f"delay of {delay_ps:.1f} ps in cycle {cycle} "
                 f"(vector {vector}) lies outside the evaluation phase")
        idle_peak = max(idle_peak, quiet_peak)
    return idle_peak


def summarise(values):
    delays = {vector: [] for vector in VECTORS}
    energies = {vector: [] for vector in VECTORS}
    for cycle, vector in enumerate(VECTORS, start=1):
        delays[vector].append(values[f"delay_{cycle}"] * 1e12)
        energies[vector].append(values[f"energy_{cycle}"] * 1e15)
    return ({vector: max(runs) for vector, runs in delays.items()},
            {vector: statistics.fmean(runs) for vector, runs in energies.items()})


def figures(delay, energy):
    return {
        "delay_worst_ps": max(delay.values()),
        "delay_least_ps": min(delay.values()),
        "energy_mean_fj": statistics.fmean(energy.values()),
        "energy_max_fj": max(energy.values()),
        "energy_min_fj": min(energy.values()),
    }


def main():
    parser = argparse.ArgumentParser(
        description="Delay and VPWR energy of birail__and2_1 at its seed widths")
    parser.add_argument("corner", choices=sorted(CORNERS))
    corner = parser.parse_args().corner
    settings = CORNERS[corner]
    start = time.perf_counter()

    folder = RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(corner, folder)
    text, log = run_ngspice(deck, folder)
    values = read_measurements(text, log)
    idle_peak = check_outputs(values, settings["vdd"])
    delay, energy = summarise(values)
    summary = figures(delay, energy)

    print(f"birail__and2_1 at {corner} ({settings['vdd']} V, "
          f"{settings['temp']} C), extracted netlist, seed widths")
    print("vector  delay_ps  energy_fj")
    for vector in sorted(delay):
        output = "Y" if vector == "11" else "Y_N"
        print(f"{vector}      {delay[vector]:8.1f}  {energy[vector]:9.2f}  "
              f"({output} rises)")
    print(f"delay_worst_ps = {summary['delay_worst_ps']:.1f}")
    print(f"delay_least_ps = {summary['delay_least_ps']:.1f}")
    print(f"energy_mean_fj = {summary['energy_mean_fj']:.2f}")
    print(f"energy_max_fj = {summary['energy_max_fj']:.2f}")
    print(f"energy_min_fj = {summary['energy_min_fj']:.2f}")
    print(f"idle_output_peak_mv = {idle_peak * 1e3:.1f}")
    print("Energy is drawn from the cell's own VPWR supply only. "
          "Pin energy (inputs and clock) is not included.")
    print(f"wall_time_s = {time.perf_counter() - start:.1f}")
    print(f"run folder: {folder.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
