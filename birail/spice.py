import math
import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
OPTIONS = ".options method=gear reltol=1e-4"
STEP = "5p"  # largest step; 20 ps read a kit NAND2 1.7% low

# ngspice can run for a long time on a broken deck, so a hung session is
# stopped; a stopped session is a failed one
HANG_S = 900

# ngspice exits 0 after aborting a transient, so the log is read as well
ABORTS = ("timestep too small", "could not find a valid modelname", "singular matrix",
          "simulation(s) aborted", "no such vector", "doanalyses",
          "no .measure possible")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror\s*:", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0),
    "ss": Corner("ss", "ss", 1.6, 100.0),
}


@dataclass
class Run:
    folder: Path
    log: str
    waves: dict
    seconds: float
    peak_mb: float


def corner_from_environment(name):
    """The corner signoff gives in its environment, or one of ours by name."""
    if os.environ.get("SIGNOFF_CORNER"):
        try:
            corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        except (KeyError, ValueError) as error:
            raise SpiceError(f"signoff's corner settings are incomplete or garbled: {error}")
        if not math.isfinite(corner.vdd) or corner.vdd <= 0 or not math.isfinite(corner.temp):
            raise SpiceError(f"signoff gives a supply of {corner.vdd} V at {corner.temp} C")
        return corner
    if name not in CORNERS:
        raise SpiceError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def header(corner):
    """Models, temperature and supply: signoff's header when signoff runs us."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        path = Path(given)
        if not path.is_file():
            raise SpiceError(f"SIGNOFF_HEADER names {path}, which does not exist")
        return f'.include "{path}"'
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(pdk_root) / LIBRARY
    if not library.is_file():
        raise SpiceError(f"no model library at {library}")
    return "\n".join([
        f'.lib "{library}" {corner.process}',
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def read_raw(path):
    """Vectors of a binary or ASCII ngspice raw file, real transient data only."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no raw file at {path}")
    data = path.read_bytes()
    names, points, variables, body, binary = [], None, None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            raise SpiceError(f"{path}: header ends without data")
        line = data[offset:end].decode("ascii", errors="replace").strip()
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise SpiceError(f"{path}: complex data, not a transient")
        if key in ("no. variables", "no. points"):
            try:
                count = int(line.split(":", 1)[1])
            except ValueError:
                raise SpiceError(f"{path}: garbled line '{line}'") from None
            if key == "no. variables":
                variables = count
            else:
                points = count
        elif key == "variables":
            if variables is None:
                raise SpiceError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise SpiceError(f"{path}: variable list cut short")
                fields = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise SpiceError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[offset:]
            break
    if body is None or points is None or variables is None or len(names) != variables:
        raise SpiceError(f"{path}: not an ngspice raw file (header incomplete)")
    if points < 2:
        raise SpiceError(f"{path}: {points} points; the transient did not run")

    if binary:
        expected = points * variables * 8
        if len(body) < expected:
            raise SpiceError(f"{path}: {len(body)} bytes of data where {expected} were promised; "
                             "the run stopped early")
        table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, variables)
    else:
        numbers = body.decode("ascii", errors="replace").split()
        if len(numbers) < points * (variables + 1):
            raise SpiceError(f"{path}: fewer values than the {points} points promised")
        try:
            table = np.array(numbers[:points * (variables + 1)], dtype=float)
        except ValueError as error:
            raise SpiceError(f"{path}: garbled value ({error})")
        table = table.reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: the data hold NaN or infinite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def check_log(text, where):
    lowered = text.lower()
    for message in ABORTS:
        if message in lowered:
            raise SpiceError(f"ngspice reported '{message}', see {where}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice error: {line.strip()} (see {where})")


def run(deck, folder, name="bench", stop=None, raw=True):
    """One ngspice session, one thread, in its own folder; fails on any sign of trouble.

    Without raw the deck's own .meas lines are the result (ngspice refuses them
    when it writes a raw file), and the run returns no waveforms.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    for stale in (raw_path, log_path):
        stale.unlink(missing_ok=True)
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        command = ["ngspice", "-b"] + (["-r", raw_path.name] if raw else []) + [deck_path.name]
        result = subprocess.run(command,
                                cwd=folder, capture_output=True, text=True,
                                timeout=HANG_S, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice hung for {HANG_S} s in {folder}")
    seconds = time.monotonic() - start
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024.0

    text = result.stdout + result.stderr
    log_path.write_text(text)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {log_path}")
    check_log(text, log_path)
    if not raw:
        if " failed" in text.lower():
            raise SpiceError(f"a measurement failed, see {log_path}")
        return Run(folder, text, {}, seconds, peak_mb)
    waves = read_raw(raw_path)
    if "time" not in waves:
        raise SpiceError(f"{raw_path}: no time vector")
    if stop is not None and waves["time"][-1] < stop * (1 - 1e-9):
        raise SpiceError(f"the transient stopped at {waves['time'][-1]:.4g} s, "
                         f"short of {stop:.4g} s, see {log_path}")
    return Run(folder, text, waves, seconds, peak_mb)


# WAVEFORM MEASURES

def vector(waves, name):
    if name not in waves:
        raise SpiceError(f"the run saved no vector {name}")
    return waves[name]


def integral(waves, name, start, stop):
    """Trapezoidal integral of a vector between two times, on the simulator's own points."""
    time_axis = vector(waves, "time")
    values = vector(waves, name)
    if start < time_axis[0] or stop > time_axis[-1] or stop <= start:
        raise SpiceError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time_axis > start) & (time_axis < stop)
    times = np.concatenate(([start], time_axis[inside], [stop]))
    points = np.concatenate(([np.interp(start, time_axis, values)], values[inside],
                             [np.interp(stop, time_axis, values)]))
    return float(np.trapezoid(points, times))


def crossing(waves, name, level, start, stop, rising=True):
    """First time in a window at which a vector crosses a level, or None."""
    time_axis = vector(waves, "time")
    values = vector(waves, name)
    inside = np.nonzero((time_axis >= start) & (time_axis <= stop))[0]
    if inside.size < 2:
        return None
    section = values[inside] - level
    if rising:
        found = np.nonzero((section[:-1] < 0) & (section[1:] >= 0))[0]
    else:
        found = np.nonzero((section[:-1] > 0) & (section[1:] <= 0))[0]
    if found.size == 0:
        return None
    first = found[0]
    t0, t1 = time_axis[inside[first]], time_axis[inside[first + 1]]
    v0, v1 = section[first], section[first + 1]
    return float(t0 + (t1 - t0) * (-v0) / (v1 - v0))


def peak(waves, name, start, stop):
    time_axis = vector(waves, "time")
    values = vector(waves, name)
    inside = (time_axis >= start) & (time_axis <= stop)
    if not np.any(inside):
        raise SpiceError(f"no points between {start:.4g} and {stop:.4g} s")
    return float(np.max(values[inside]))


def value_at(waves, name, moment):
    time_axis = vector(waves, "time")
    if not time_axis[0] <= moment <= time_axis[-1]:
        raise SpiceError(f"{moment:.4g} s lies outside the run")
    return float(np.interp(moment, time_axis, vector(waves, name)))
