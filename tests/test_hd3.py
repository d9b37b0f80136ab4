import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pfdmeas.hd3 import harmonics, measure
from pfdmeas.wrdata import MeasurementError, read_columns
from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

TONE_HZ = 245e6
FUNDAMENTAL = 0.25  # V, 500 mVppd
HD3_DBC = -45.0
HD2_DBC = -52.0
GAIN = 2.0
POWER_W = 0.012
FIGURES = ["hd3_dbc", "hd2_dbc", "gain_db", "vout_mvppd", "power_mw", "tone_mhz"]
COMMAND_FIGURES = FIGURES + ["hd3_code0_dbc", "vout_code0_mvppd"]
CODE0_HD3_DBC = -38.0
CODE0_FUNDAMENTAL = 0.24  # V, 480 mVppd


def record(cycles=13, samples=1024, third_phase=0.7, start=40e-9, hd3_dbc=HD3_DBC, fundamental=FUNDAMENTAL):
    index = np.arange(samples + 1)
    step = cycles / (samples * TONE_HZ)
    angle = 2 * np.pi * cycles * index / samples
    third = fundamental * 10 ** (hd3_dbc / 20)
    second = fundamental * 10 ** (HD2_DBC / 20)
    vout = (fundamental * np.sin(angle) + second * np.sin(2 * angle + 0.3)
            + third * np.sin(3 * angle + third_phase) + 0.002)
    vin = FUNDAMENTAL / GAIN * np.sin(angle - 0.4)
    supply_w = POWER_W + 0.003 * np.sin(2 * angle) + 0.001 * np.cos(angle)
    return {"time": start + index * step, "vout": vout, "vin": vin, "supply_w": supply_w}


def write_records(folder, code31=None, code0=None):
    write_wrdata(folder / "hd3.txt", code31 or record())
    write_wrdata(folder / "hd3_code0.txt", code0 or record(hd3_dbc=CODE0_HD3_DBC, fundamental=CODE0_FUNDAMENTAL))


def run_command(folder=None, environment=None):
    arguments = [sys.executable, "-m", "pfdmeas.hd3"] + ([str(folder)] if folder else [])
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    return figures


# KNOWN ANSWERS

def test_known_record():
    figures = harmonics(**record())
    assert list(figures) == FIGURES
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(HD2_DBC, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-9)
    assert figures["vout_mvppd"] == pytest.approx(500.0, rel=1e-9)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-9)
    assert figures["tone_mhz"] == pytest.approx(245.0, rel=1e-9)


@pytest.mark.parametrize("third_phase", [0.0, 1.1, math.pi / 2, math.pi, -2.5])
def test_third_harmonic_phase_does_not_matter(third_phase):
    figures = harmonics(**record(third_phase=third_phase))
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)


@pytest.mark.parametrize("cycles, samples", [(1, 7), (29, 1000), (101, 2048)])
def test_other_grids(cycles, samples):
    figures = harmonics(**record(cycles=cycles, samples=samples))
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)
    assert figures["vout_mvppd"] == pytest.approx(500.0, rel=1e-9)
    assert figures["tone_mhz"] == pytest.approx(245.0, rel=1e-9)


def test_last_row_is_dropped():
    columns = record()
    for name in ("vout", "vin", "supply_w"):
        columns[name][-1] = 10.0
    figures = harmonics(**columns)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-9)
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-9)


def test_columns_found_by_name(tmp_path):
    columns = record()
    shuffled = {"supply_w": columns["supply_w"], "vin": columns["vin"], "time": columns["time"],
                "vcm": np.full(len(columns["time"]), 0.65), "vout": columns["vout"]}
    write_records(tmp_path, code31=shuffled)
    figures = measure(tmp_path)
    expected = harmonics(**columns)
    expected["hd3_code0_dbc"] = CODE0_HD3_DBC
    expected["vout_code0_mvppd"] = 2e3 * CODE0_FUNDAMENTAL
    assert figures == pytest.approx(expected, rel=1e-6)


# CODE-0 RECORD

@pytest.mark.parametrize("code31_dbc, code0_dbc", [(-45.0, -38.0), (-38.0, -45.0)])
def test_code0_record_in_both_orders(tmp_path, code31_dbc, code0_dbc):
    write_records(tmp_path, record(hd3_dbc=code31_dbc), record(hd3_dbc=code0_dbc, fundamental=CODE0_FUNDAMENTAL))
    figures = measure(tmp_path)
    assert figures["hd3_dbc"] == pytest.approx(code31_dbc, abs=0.01)
    assert figures["hd3_code0_dbc"] == pytest.approx(code0_dbc, abs=0.01)
    assert figures["vout_mvppd"] == pytest.approx(500.0, rel=1e-6)
    assert figures["vout_code0_mvppd"] == pytest.approx(480.0, rel=1e-6)


def test_missing_code0_record(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record())
    with pytest.raises(MeasurementError, match="hd3_code0.txt.*no such file"):
        measure(tmp_path)


def test_incoherent_code0_record(tmp_path):
    write_records(tmp_path, code0=record(cycles=12, samples=1024))
    with pytest.raises(MeasurementError, match="hd3_code0.txt: record is not coherent"):
        measure(tmp_path)


# COHERENCE AND RESULT FAILURES

def expect_failure(columns, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        harmonics(**columns)


def test_gcd_not_one():
    expect_failure(record(cycles=12, samples=1024), "not coherent")


def test_non_uniform_step():
    columns = record()
    step = columns["time"][1] - columns["time"][0]
    columns["time"][5] += 1e-5 * step
    expect_failure(columns, "not uniform")


def test_time_not_increasing():
    columns = record()
    columns["time"][5] = columns["time"][4]
    expect_failure(columns, "does not increase")


def test_third_harmonic_above_nyquist():
    expect_failure(record(cycles=100, samples=501), "Nyquist")


def test_vin_tone_in_other_bin():
    columns = record()
    angle = 2 * np.pi * 13 * np.arange(1025) / 1024
    columns["vin"] = 0.1 * np.sin(angle) + 0.2 * np.sin(2 * angle)
    expect_failure(columns, "vin is in bin 26")


def test_zero_vout():
    columns = record()
    columns["vout"] = np.zeros_like(columns["vout"])
    expect_failure(columns, "vout holds no tone")


def test_constant_vout():
    columns = record()
    columns["vout"] = np.full_like(columns["vout"], 0.65)
    expect_failure(columns, "vout holds no tone")


def test_zero_vin():
    columns = record()
    columns["vin"] = np.zeros_like(columns["vin"])
    expect_failure(columns, "vin holds no tone")


def test_exactly_zero_harmonic():
    # A half-wave symmetric square wave has exactly zero even bins.
    columns = record(cycles=1, samples=64)
    square = np.where(np.arange(65) % 64 < 32, 0.25, -0.25)
    columns["vout"] = square
    columns["vin"] = square / 2
    expect_failure(columns, "second harmonic bin is exactly zero")


def test_nan_in_array():
    columns = record()
    columns["vout"][3] = np.nan
    expect_failure(columns, "vout holds NaN")


def test_too_few_samples():
    columns = {name: values[:6] for name, values in record().items()}
    expect_failure(columns, "at least 8")


# FILE FAILURES

def file_failure(folder, phrase):
    with pytest.raises(MeasurementError, match=phrase) as failure:
        measure(folder)
    message = str(failure.value)
    assert "hd3.txt" in message
    assert "\n" not in message


def test_missing_file(tmp_path):
    file_failure(tmp_path, "no such file")


def test_missing_column(tmp_path):
    columns = record()
    del columns["vin"]
    write_wrdata(tmp_path / "hd3.txt", columns)
    file_failure(tmp_path, "no column named 'vin'")


def test_empty_file(tmp_path):
    (tmp_path / "hd3.txt").write_text("")
    file_failure(tmp_path, "empty file")


def test_header_only(tmp_path):
    (tmp_path / "hd3.txt").write_text(" time vout vin supply_w\n")
    file_failure(tmp_path, "0 data rows")


def test_no_header(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record())
    lines = (tmp_path / "hd3.txt").read_text().splitlines()
    (tmp_path / "hd3.txt").write_text("\n".join(lines[1:]) + "\n")
    file_failure(tmp_path, "expected a header")


def test_non_numeric_cell(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record())
    lines = (tmp_path / "hd3.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    (tmp_path / "hd3.txt").write_text("\n".join(lines) + "\n")
    file_failure(tmp_path, "line 11 holds .* not a number")


def test_truncated_row(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record())
    text = (tmp_path / "hd3.txt").read_text()
    (tmp_path / "hd3.txt").write_text(text[:-30])
    file_failure(tmp_path, "line 1026 has 3 values, expected 4")


def test_too_few_rows(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", {name: values[:5] for name, values in record().items()})
    file_failure(tmp_path, "5 data rows, at least 8 needed")


def test_nan_in_file(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record())
    lines = (tmp_path / "hd3.txt").read_text().splitlines()
    fields = lines[20].split()
    fields[2] = "nan"
    lines[20] = " ".join(fields)
    (tmp_path / "hd3.txt").write_text("\n".join(lines) + "\n")
    file_failure(tmp_path, "column 'vin' is nan at line 21")


def test_incoherent_file(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record(cycles=12, samples=1024))
    file_failure(tmp_path, "not coherent")


# READER ON NGSPICE OUTPUT

def test_reader_sample():
    columns = read_columns(CASES / "wrdata_sample.txt", ["vin", "time"])
    assert list(columns) == ["vin", "time"]
    assert columns["time"] == pytest.approx([1.0e-6, 1.01e-6, 1.02e-6], rel=1e-12)
    assert columns["vin"] == pytest.approx([2.31064793e-05, 6.27691953e-02, -1.7e-3], rel=1e-12)


@pytest.mark.parametrize("case, phrase", [
    ("wrdata_truncated.txt", "line 4 has 2 values, expected 3"),
    ("wrdata_garbled.txt", "line 3 holds '1.2553#391e-01', which is not a number"),
])
def test_reader_bad_cases(case, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        read_columns(CASES / case, ["time", "vout"])


def test_reader_duplicate_name(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text(" frequency v1 v1\n 1 2 3\n 2 3 4\n")
    with pytest.raises(MeasurementError, match="'v1' appears more than once"):
        read_columns(path, ["frequency"])


# COMMAND LINE

def test_command_prints_figures(tmp_path):
    write_records(tmp_path)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == COMMAND_FIGURES
    assert figures["hd3_dbc"] == pytest.approx(HD3_DBC, abs=0.01)
    assert figures["hd3_code0_dbc"] == pytest.approx(CODE0_HD3_DBC, abs=0.01)
    assert figures["vout_mvppd"] == pytest.approx(500.0, rel=1e-6)


def test_command_uses_signoff_dir(tmp_path):
    write_records(tmp_path)
    result = run_command(environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["power_mw"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("name", ["hd3.txt", "hd3_code0.txt"])
def test_command_fails_on_garbled_file(tmp_path, name):
    write_records(tmp_path)
    (tmp_path / name).write_text((CASES / "wrdata_garbled.txt").read_text())
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(tmp_path / name) in result.stderr


def test_command_fails_on_incoherent_record(tmp_path):
    write_wrdata(tmp_path / "hd3.txt", record(cycles=12, samples=1024))
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not coherent" in result.stderr


def test_command_needs_a_folder():
    result = run_command()
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
