import os

import numpy as np
import pytest

from birail import spice
from birail.spice import SpiceError
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
NAMES = ("time", "v(out)", "i(vvpwr)")
ROWS = [(0.0, 0.0, -1e-6), (1e-10, 0.9, -2e-6), (2e-10, 1.8, -5e-7)]
SIGNOFF = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER")


def binary_raw(path, rows=ROWS, names=NAMES, points=None, cut=0):
    kinds = {"time": "time", "v(out)": "voltage", "i(vvpwr)": "current"}
    lines = ["Title: bench", "Date:", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name]}" for index, name in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + body[:len(body) - cut])
    return path


def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def waves():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    return {"time": time_axis, "flat": np.full(5, 2.0), "ramp": time_axis.copy(),
            "pulse": np.array([0.0, 1.0, 0.0, 1.0, 0.0])}


@pytest.fixture
def no_signoff(monkeypatch):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)


# RAW FILES

def test_binary_raw_reads(tmp_path):
    found = spice.read_raw(binary_raw(tmp_path / "good.raw"))
    assert list(found) == ["time", "v(out)", "i(vvpwr)"]
    assert found["v(out)"] == pytest.approx([0.0, 0.9, 1.8])
    assert found["i(vvpwr)"][1] == -2e-6


def test_ascii_raw_reads():
    found = spice.read_raw(CASES / "spice_raw_ascii.txt")
    assert found["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert found["v(out)"] == pytest.approx([0.0, 0.9, 1.8])
    assert found["i(vvpwr)"] == pytest.approx([-1e-6, -2e-6, -5e-7])


def test_binary_raw_cut_short(tmp_path):
    with pytest.raises(SpiceError, match="stopped early"):
        spice.read_raw(binary_raw(tmp_path / "short.raw", cut=1))


def test_binary_raw_with_fewer_points_than_promised(tmp_path):
    with pytest.raises(SpiceError, match="72 bytes of data where 96 were promised"):
        spice.read_raw(binary_raw(tmp_path / "short.raw", points=4))


def test_ascii_raw_with_fewer_points_than_promised():
    with pytest.raises(SpiceError, match="fewer values than the 3 points"):
        spice.read_raw(CASES / "spice_raw_ascii_short.txt")


@pytest.mark.parametrize("name, word", [
    ("spice_raw_no_header.txt", "header incomplete"),
    ("spice_raw_no_count.txt", "variables listed before their count"),
    ("spice_raw_complex.txt", "complex data, not a transient"),
    ("spice_raw_ascii_nan.txt", "NaN or infinite"),
    ("spice_raw_ascii_garbled.txt", "garbled value"),
])
def test_bad_raw_file(name, word):
    with pytest.raises(SpiceError, match=word):
        spice.read_raw(CASES / name)


def test_garbled_point_count():
    with pytest.raises(SpiceError, match="spice_raw_garbled_count.txt"):
        spice.read_raw(CASES / "spice_raw_garbled_count.txt")


def test_empty_raw_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(SpiceError, match="header incomplete"):
        spice.read_raw(path)


def test_binary_raw_with_nan(tmp_path):
    rows = [ROWS[0], (1e-10, float("nan"), -2e-6), ROWS[2]]
    with pytest.raises(SpiceError, match="NaN or infinite"):
        spice.read_raw(binary_raw(tmp_path / "nan.raw", rows=rows))


def test_missing_raw_file(tmp_path):
    with pytest.raises(SpiceError, match="wrote no raw file"):
        spice.read_raw(tmp_path / "absent.raw")


# LOG

@pytest.mark.parametrize("text, word", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", "timestep too small"),
    ("TIMESTEP TOO SMALL", "timestep too small"),
    ("Error on line 3 : could not find a valid modelname", "could not find a valid modelname"),
    ("Error: unknown subckt: xdut", "ngspice error: Error: unknown subckt"),
    ("  fatal: no circuit loaded", "ngspice error"),
])
def test_log_with_trouble_fails(text, word):
    with pytest.raises(SpiceError, match=word):
        spice.check_log(f"Circuit: bench\n{text}\n", "bench.log")


def test_clean_log_with_warnings_passes():
    spice.check_log((CASES / "spice_log_clean.txt").read_text(), "bench.log")


# RUN

def test_run_reads_the_raw_file(tmp_path, monkeypatch):
    raw = binary_raw(tmp_path / "good.raw")
    fake_ngspice(tmp_path, monkeypatch, f'cp "{raw}" "$3"\necho "No. of Data Rows : 3"')
    result = spice.run("* deck\n.end\n", tmp_path / "run", stop=2e-10)
    assert result.waves["v(out)"][-1] == 1.8
    assert (tmp_path / "run" / "bench.sp").read_text() == "* deck\n.end\n"
    assert "No. of Data Rows" in (tmp_path / "run" / "bench.log").read_text()


def test_run_exit_code_fails(tmp_path, monkeypatch):
    raw = binary_raw(tmp_path / "good.raw")
    fake_ngspice(tmp_path, monkeypatch, f'cp "{raw}" "$3"\nexit 1')
    with pytest.raises(SpiceError, match="exited with 1"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_abort_in_log_fails(tmp_path, monkeypatch):
    raw = binary_raw(tmp_path / "good.raw")
    fake_ngspice(tmp_path, monkeypatch, f'cp "{raw}" "$3"\necho "Timestep too small" >&2')
    with pytest.raises(SpiceError, match="timestep too small"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_without_raw_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(SpiceError, match="wrote no raw file"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_ignores_a_stale_raw_file(tmp_path, monkeypatch):
    (tmp_path / "run").mkdir()
    binary_raw(tmp_path / "run" / "bench.raw")
    fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(SpiceError, match="wrote no raw file"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_stopping_short_fails(tmp_path, monkeypatch):
    raw = binary_raw(tmp_path / "good.raw")
    fake_ngspice(tmp_path, monkeypatch, f'cp "{raw}" "$3"')
    with pytest.raises(SpiceError, match="stopped at 2e-10 s, short of 2.1e-10 s"):
        spice.run("* deck\n", tmp_path / "run", stop=2.1e-10)


def test_run_without_time_vector_fails(tmp_path, monkeypatch):
    raw = binary_raw(tmp_path / "good.raw", rows=[(0.0, 1.0), (1.0, 2.0)],
                     names=("v(out)", "i(vvpwr)"))
    fake_ngspice(tmp_path, monkeypatch, f'cp "{raw}" "$3"')
    with pytest.raises(SpiceError, match="no time vector"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_with_no_points_fails(tmp_path, monkeypatch):
    raw = binary_raw(tmp_path / "empty.raw", rows=np.zeros((0, 3)))
    fake_ngspice(tmp_path, monkeypatch, f'cp "{raw}" "$3"')
    with pytest.raises(SpiceError):
        spice.run("* deck\n", tmp_path / "run", stop=2e-10)


def test_run_hung_session_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 5")
    monkeypatch.setattr(spice, "HANG_S", 0.3)
    with pytest.raises(SpiceError, match="hung for 0.3 s"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        spice.run("* deck\n", tmp_path / "run")


# WAVEFORM MEASURES

def test_integral_of_a_constant():
    assert spice.integral(waves(), "flat", 1.0, 3.0) == pytest.approx(4.0)


def test_integral_of_a_ramp_between_points():
    # t^2 / 2 from 0.5 to 2.5
    assert spice.integral(waves(), "ramp", 0.5, 2.5) == pytest.approx(3.0)


def test_integral_over_the_whole_run():
    assert spice.integral(waves(), "ramp", 0.0, 4.0) == pytest.approx(8.0)


@pytest.mark.parametrize("start, stop", [(-0.001, 2.0), (1.0, 4.001), (2.0, 2.0), (3.0, 2.0)])
def test_integral_window_outside_the_run(start, stop):
    with pytest.raises(SpiceError, match="lies outside the run"):
        spice.integral(waves(), "ramp", start, stop)


def test_crossing_rising():
    assert spice.crossing(waves(), "ramp", 1.5, 0.0, 4.0) == pytest.approx(1.5)


def test_crossing_falling():
    assert spice.crossing(waves(), "pulse", 0.25, 0.0, 4.0, rising=False) == pytest.approx(1.75)


def test_crossing_takes_the_first_of_two():
    assert spice.crossing(waves(), "pulse", 0.5, 0.0, 4.0) == pytest.approx(0.5)
    assert spice.crossing(waves(), "pulse", 0.5, 1.0, 4.0) == pytest.approx(2.5)


@pytest.mark.parametrize("level, start, stop", [(5.0, 0.0, 4.0), (1.5, 2.0, 4.0), (1.5, 1.2, 1.8)])
def test_crossing_not_found(level, start, stop):
    assert spice.crossing(waves(), "ramp", level, start, stop) is None


def test_peak():
    assert spice.peak(waves(), "ramp", 0.0, 2.5) == 2.0
    assert spice.peak(waves(), "pulse", 1.5, 2.5) == 0.0


def test_peak_without_points():
    with pytest.raises(SpiceError, match="no points between"):
        spice.peak(waves(), "ramp", 1.2, 1.8)


def test_value_at():
    assert spice.value_at(waves(), "pulse", 0.25) == pytest.approx(0.25)


@pytest.mark.parametrize("measure, arguments", [
    (spice.integral, (0.0, 4.0)),
    (spice.crossing, (0.5, 0.0, 4.0)),
    (spice.peak, (0.0, 4.0)),
])
def test_missing_vector(measure, arguments):
    with pytest.raises(SpiceError, match="v\\(absent\\)"):
        measure(waves(), "v(absent)", *arguments)


# CORNERS AND HEADER

def test_corner_by_name(no_signoff):
    corner = spice.corner_from_environment("ss")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.6, 100.0)


def test_corner_unknown(no_signoff):
    with pytest.raises(SpiceError, match="unknown corner 'nokit' \\(known: tt, ss\\)"):
        spice.corner_from_environment("nokit")


def test_corner_from_signoff(no_signoff, monkeypatch):
    for name, value in {"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_PROCESS": "ff",
                        "SIGNOFF_VDD": "1.95", "SIGNOFF_TEMP": "-40"}.items():
        monkeypatch.setenv(name, value)
    assert spice.corner_from_environment("tt") == spice.Corner("ff_hot", "ff", 1.95, -40.0)


@pytest.mark.parametrize("missing", ["SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_corner_from_signoff_incomplete(no_signoff, monkeypatch, missing):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}.items():
        if name != missing:
            monkeypatch.setenv(name, value)
    with pytest.raises(SpiceError, match="incomplete or garbled"):
        spice.corner_from_environment("tt")


@pytest.mark.parametrize("vdd", ["1.8V", "", "one"])
def test_corner_from_signoff_garbled_vdd(no_signoff, monkeypatch, vdd):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SpiceError, match="incomplete or garbled"):
        spice.corner_from_environment("tt")


@pytest.mark.parametrize("vdd", ["nan", "0", "-1.8"])
def test_corner_from_signoff_supply_not_positive(no_signoff, monkeypatch, vdd):
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                        "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SpiceError):
        spice.corner_from_environment("tt")


def test_header_without_pdk_root(no_signoff, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.header(spice.CORNERS["tt"])


def test_header_without_model_library(no_signoff, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="no model library at"):
        spice.header(spice.CORNERS["tt"])


def test_header_from_pdk_root(no_signoff, monkeypatch, tmp_path):
    library = tmp_path / spice.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert spice.header(spice.CORNERS["ss"]).splitlines() == [
        f'.lib "{library}" ss', ".option seed=1", ".temp 100", ".param vdd=1.6"]


def test_header_from_signoff(no_signoff, monkeypatch, tmp_path):
    given = tmp_path / "header.spice"
    given.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(given))
    assert spice.header(spice.CORNERS["tt"]) == f'.include "{given}"'


def test_header_from_signoff_missing(no_signoff, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(SpiceError, match="absent.spice, which does not exist"):
        spice.header(spice.CORNERS["tt"])
