import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pfdmeas.cmloop import margin
from pfdmeas.ladder import measure
from pfdmeas.wrdata import MeasurementError
from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parent.parent

SWEEP = np.logspace(0, 9, 181)  # Hz, as benches/ladder.sp sweeps
FIGURES = ["pm_deg", "pm_fs_deg", "pm_mid_deg", "ugb_fs_mhz", "ugb_mid_mhz"]


# LOOPS

def two_pole(gain, first_hz, second_hz, sign=1.0):
    s = 1j * SWEEP
    return sign * gain / ((1 + s / first_hz) * (1 + s / second_hz))


def write_loop(path, loop):
    # With no current through the probe, T = v1 / (1 - v1).
    v1 = loop / (1 + loop)
    write_wrdata(path, {"frequency": SWEEP, "v1re": v1.real, "v1im": v1.imag,
                        "i2re": np.zeros_like(SWEEP), "i2im": np.zeros_like(SWEEP)})


FULL_SCALE = two_pole(160.0, 40e3, 30e6)  # wide and well damped
MIDPOINT = two_pole(800.0, 400.0, 0.6e6)  # the weaker of the two


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_KICK", raising=False)
    write_loop(tmp_path / "ladder_fs.txt", FULL_SCALE)
    write_loop(tmp_path / "ladder_mid.txt", MIDPOINT)
    return tmp_path


def run_command(folder, kick=None):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "SIGNOFF_KICK")}
    if kick is not None:
        env["SIGNOFF_KICK"] = kick
    return subprocess.run([sys.executable, "-m", "pfdmeas.ladder", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_loops_differ_as_intended():
    full_scale = margin(SWEEP, FULL_SCALE)
    midpoint = margin(SWEEP, MIDPOINT)
    assert midpoint["pm_deg"] < full_scale["pm_deg"] - 10
    assert 40 < midpoint["pm_deg"] < 70


def test_worst_margin_and_each_loop(folder):
    full_scale = margin(SWEEP, FULL_SCALE)
    midpoint = margin(SWEEP, MIDPOINT)
    figures = measure(folder)
    assert list(figures) == FIGURES
    assert figures["pm_deg"] == pytest.approx(midpoint["pm_deg"], abs=1e-6)
    assert figures["pm_fs_deg"] == pytest.approx(full_scale["pm_deg"], abs=1e-6)
    assert figures["pm_mid_deg"] == pytest.approx(midpoint["pm_deg"], abs=1e-6)
    assert figures["ugb_fs_mhz"] == pytest.approx(full_scale["ugb_hz"] / 1e6, rel=1e-9)
    assert figures["ugb_mid_mhz"] == pytest.approx(midpoint["ugb_hz"] / 1e6, rel=1e-9)


def test_worst_follows_the_weaker_loop(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_KICK", raising=False)
    write_loop(tmp_path / "ladder_fs.txt", MIDPOINT)
    write_loop(tmp_path / "ladder_mid.txt", FULL_SCALE)
    figures = measure(tmp_path)
    assert figures["pm_deg"] == pytest.approx(figures["pm_fs_deg"], abs=1e-9)
    assert figures["pm_deg"] < figures["pm_mid_deg"]


# KICK RUN

@pytest.mark.parametrize("value", ["1", "1.0"])
def test_kick_run_reads_no_probe(tmp_path, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_KICK", value)
    assert measure(tmp_path) == {}


def test_kick_zero_still_reads_probes(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_KICK", "0.0")
    assert list(measure(folder)) == FIGURES


def test_kick_not_a_number(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_KICK", "yes")
    with pytest.raises(MeasurementError, match="SIGNOFF_KICK is 'yes'"):
        measure(folder)


# FAILURES

def test_missing_loop(folder):
    (folder / "ladder_mid.txt").unlink()
    with pytest.raises(MeasurementError, match="ladder_mid.txt: no such file"):
        measure(folder)


def test_positive_feedback_names_its_loop(folder):
    write_loop(folder / "ladder_fs.txt", two_pole(160.0, 40e3, 30e6, sign=-1.0))
    with pytest.raises(MeasurementError, match="ladder_fs.txt: .*not negative feedback"):
        measure(folder)


def test_no_unity_crossing(folder):
    write_loop(folder / "ladder_mid.txt", two_pole(800.0, 400.0, 1e12) * 1e6)
    with pytest.raises(MeasurementError, match="ladder_mid.txt: .*does not fall to 1"):
        measure(folder)


# COMMAND LINE

def test_command_prints_figures(folder):
    result = run_command(folder)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == FIGURES


def test_command_prints_nothing_in_the_kick_run(tmp_path):
    result = run_command(tmp_path, kick="1.0")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_command_fails_on_a_missing_loop(folder):
    (folder / "ladder_fs.txt").unlink()
    result = run_command(folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ladder_fs.txt" in result.stderr
