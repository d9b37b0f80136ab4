import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pfdmeas.pd import CODES, EDGE_S, FALLS, HOLD_S, TONE_HZ, WINDOW_S, measure, wake
from pfdmeas.wrdata import MeasurementError
from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
GRID_S = 1.5e-9
AMPLITUDE_V = 0.25
IDD_ON_A = 6e-3
IDD_PD_A = 30e-6
VGCM_V = 0.8
KEEPER_V = 0.004
ERROR_V = 0.1
TAU_S = 40e-9
HALF_LSB_V = 0.5 / 64
CM_WAKE_V = 0.003
FIGURES = ["wake_code0_ns", "wake_code31_ns", "wake_ns", "idd_on_ma", "swing_on_mvppd", "idd_pd_ua", "idd_pd_pct",
           "keeper_mv", "out_pd_mv", "cm_wake_mv", "offset_end_mv", "wake_unsettled"]


def time_axis():
    return np.arange(round((HOLD_S + WINDOW_S) / GRID_S) + 1) * GRID_S


def always_on():
    time = time_axis()
    return {"time": time, "vout": AMPLITUDE_V * np.sin(2 * np.pi * TONE_HZ * time),
            "vcm": np.zeros_like(time), "vgcm": np.full_like(time, VGCM_V),
            "idd": np.full_like(time, IDD_ON_A), "vlow": np.full_like(time, 0.55)}


def powered_down(fall, error=ERROR_V, tau=TAU_S, idd=IDD_PD_A, keeper=KEEPER_V, cm=CM_WAKE_V):
    """pd high until fall, then the always-on output plus a decaying error."""
    columns = always_on()
    time = columns["time"]
    down = time < fall
    after = np.clip(time - fall, 0.0, None)
    columns["vout"] = np.where(down, 0.0, columns["vout"] + error * np.exp(-after / tau))
    columns["vcm"] = np.where(down, 0.55, cm)
    columns["vgcm"] = np.where(down, VGCM_V + keeper, VGCM_V)
    columns["idd"] = np.where(down, idd, IDD_ON_A)
    columns["vlow"] = np.where(down, 0.001, 0.55)
    return columns


def write_records(folder, records=None):
    records = records or {}
    for code in CODES:
        write_wrdata(folder / f"pd_code{code}_on.txt", always_on())
        for name, fall in FALLS.items():
            columns = records.get((code, name)) or powered_down(fall + EDGE_S / 2)
            write_wrdata(folder / f"pd_code{code}_{name}.txt", columns)


def expected_wake_ns(error=ERROR_V, tau=TAU_S):
    return tau * math.log(error / HALF_LSB_V) * 1e9


def run_command(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "pfdmeas.pd", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_known_record(tmp_path):
    write_records(tmp_path)
    figures = measure(tmp_path)
    assert list(figures) == FIGURES
    # the error is sampled on the record's 1 ns grid; its envelope rides on the tone, so allow a few ns
    assert figures["wake_ns"] == pytest.approx(expected_wake_ns(), abs=3.0)
    assert figures["idd_on_ma"] == pytest.approx(IDD_ON_A * 1e3, rel=1e-6)
    assert figures["swing_on_mvppd"] == pytest.approx(2 * AMPLITUDE_V * 1e3, rel=1e-3)
    assert figures["idd_pd_ua"] == pytest.approx(IDD_PD_A * 1e6, rel=1e-6)
    assert figures["idd_pd_pct"] == pytest.approx(100 * IDD_PD_A / IDD_ON_A, rel=1e-6)
    assert figures["keeper_mv"] == pytest.approx(KEEPER_V * 1e3, rel=1e-6)
    assert figures["out_pd_mv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["cm_wake_mv"] == pytest.approx(CM_WAKE_V * 1e3, rel=1e-6)
    assert figures["wake_unsettled"] == 0


def test_wake_of_a_decay():
    time = np.arange(0, 2e-6, 0.1e-9)
    error = ERROR_V * np.exp(-np.clip(time - 0.5e-6, 0, None) / TAU_S)
    error[time < 0.5e-6] = 0.0
    found, settled = wake(time, error, 0.5e-6)
    assert settled
    assert found * 1e9 == pytest.approx(expected_wake_ns(), abs=0.1)


def test_negative_error_counts():
    time = np.arange(0, 2e-6, 0.1e-9)
    error = -ERROR_V * np.exp(-np.clip(time - 0.5e-6, 0, None) / (2 * TAU_S))
    error[time < 0.5e-6] = 0.0
    found, _ = wake(time, error, 0.5e-6)
    assert found * 1e9 == pytest.approx(expected_wake_ns(tau=2 * TAU_S), abs=0.1)


def test_no_error_wakes_at_once():
    time = np.arange(0, 2e-6, 0.1e-9)
    assert wake(time, np.zeros_like(time), 0.5e-6) == (0.0, True)


def test_unsettled_record_gives_its_span(tmp_path):
    fall = FALLS["fall1"] + EDGE_S / 2
    write_records(tmp_path, {(31, "fall1"): powered_down(fall, tau=10e-6)})
    figures = measure(tmp_path)
    assert figures["wake_code31_ns"] == pytest.approx((HOLD_S + WINDOW_S - fall) * 1e9, abs=1.0)
    assert figures["wake_unsettled"] == 1
    assert figures["offset_end_mv"] > 80.0


@pytest.mark.parametrize("slow", [(0, "fall0"), (0, "fall1"), (31, "fall0"), (31, "fall1")])
def test_worst_wake_is_taken(tmp_path, slow):
    code, name = slow
    write_records(tmp_path, {slow: powered_down(FALLS[name] + EDGE_S / 2, tau=2 * TAU_S)})
    figures = measure(tmp_path)
    other = 31 if code == 0 else 0
    assert figures[f"wake_code{code}_ns"] == pytest.approx(expected_wake_ns(tau=2 * TAU_S), abs=3.0)
    assert figures[f"wake_code{other}_ns"] == pytest.approx(expected_wake_ns(), abs=3.0)
    assert figures["wake_ns"] == figures[f"wake_code{code}_ns"]


@pytest.mark.parametrize("code", CODES)
def test_worst_current_and_keeper_are_taken(tmp_path, code):
    name = "fall0"
    write_records(tmp_path, {(code, name): powered_down(FALLS[name] + EDGE_S / 2, idd=2 * IDD_PD_A,
                                                        keeper=-3 * KEEPER_V)})
    figures = measure(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(2 * IDD_PD_A * 1e6, rel=1e-6)
    assert figures["keeper_mv"] == pytest.approx(3 * KEEPER_V * 1e3, rel=1e-6)


def test_command_prints_figures(tmp_path):
    write_records(tmp_path)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == FIGURES


# REFUSED RECORDS

def test_missing_record(tmp_path):
    write_records(tmp_path)
    (tmp_path / "pd_code31_fall1.txt").unlink()
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_garbled_record(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "pd_code0_on.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_short_record(tmp_path):
    write_records(tmp_path)
    columns = always_on()
    keep = columns["time"] < HOLD_S + 0.5e-6
    write_wrdata(tmp_path / "pd_code0_on.txt", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasurementError, match="record ends at"):
        measure(tmp_path)


@pytest.mark.parametrize("scale", [0.5, 2.0])
@pytest.mark.parametrize("code", CODES)
def test_swing_farthest_from_full_scale(tmp_path, scale, code):
    write_records(tmp_path)
    columns = always_on()
    columns["vout"] = columns["vout"] * scale
    write_wrdata(tmp_path / f"pd_code{code}_on.txt", columns)
    figures = measure(tmp_path)
    assert figures["swing_on_mvppd"] == pytest.approx(2 * AMPLITUDE_V * scale * 1e3, rel=1e-3)
