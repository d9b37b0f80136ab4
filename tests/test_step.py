import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pfdmeas.step import measure, settling
from pfdmeas.wrdata import MeasurementError
from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

GRID_S = 2e-12
STOP_S = 6.1e-9
EDGES_S = (0.1e-9, 2.1e-9, 4.1e-9)
LEVELS_V = (-0.25, 0.25, -0.25)
HALF_LSB_V = 0.5 / 64
TAU_S = 100e-12
SLOW_TAU_S = 150e-12
ZETA = 0.5
NATURAL_RAD_S = 2 * np.pi * 2.5e9
CODES = (0, 16, 31)
FIGURES = ["settle_code0_ps", "settle_code16_ps", "settle_code31_ps",
           "overshoot_code0_pct", "overshoot_code16_pct", "overshoot_code31_pct",
           "settle_ps", "overshoot_pct"]


def first_order(tau):
    return lambda elapsed: 1.0 - np.exp(-elapsed / tau)


def second_order(zeta=ZETA, natural=NATURAL_RAD_S):
    damping = np.sqrt(1.0 - zeta**2)

    def shape(elapsed):
        phase = natural * damping * elapsed
        return 1.0 - np.exp(-zeta * natural * elapsed) * (np.cos(phase) + zeta / damping * np.sin(phase))
    return shape


def first_order_settle_ps(tau, step=0.5):
    return tau * math.log(step / HALF_LSB_V) * 1e12


def record(shapes=None, levels=LEVELS_V, stop=STOP_S):
    shapes = shapes or [first_order(TAU_S)] * len(EDGES_S)
    time = np.arange(round(stop / GRID_S) + 1) * GRID_S
    vout = np.zeros_like(time)
    previous = 0.0
    for start, level, shape in zip(EDGES_S, levels, shapes):
        vout += (level - previous) * shape(np.clip(time - start, 0.0, None))
        previous = level
    return {"time": time, "vout": vout}


def write_records(folder, records=None):
    records = records or {}
    for code in CODES:
        write_wrdata(folder / f"step_code{code}.txt", records.get(code) or record())


def run_command(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "pfdmeas.step", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_first_order_record():
    figures = settling(**record())
    assert list(figures) == ["settle_ps", "overshoot_pct"]
    assert figures["settle_ps"] == pytest.approx(first_order_settle_ps(TAU_S), abs=1.0)
    assert figures["overshoot_pct"] == 0.0


def test_inverted_record():
    figures = settling(**record(levels=[-level for level in LEVELS_V]))
    assert figures["settle_ps"] == pytest.approx(first_order_settle_ps(TAU_S), abs=1.0)
    assert figures["overshoot_pct"] == 0.0


def test_smaller_step_settles_sooner():
    levels = [0.75 * level for level in LEVELS_V]
    figures = settling(**record(levels=levels))
    assert figures["settle_ps"] == pytest.approx(first_order_settle_ps(TAU_S, step=0.375), abs=1.0)


@pytest.mark.parametrize("slow_edge", [1, 2])
def test_worse_edge_is_taken(slow_edge):
    shapes = [first_order(TAU_S)] * 3
    shapes[slow_edge] = first_order(SLOW_TAU_S)
    figures = settling(**record(shapes))
    assert figures["settle_ps"] == pytest.approx(first_order_settle_ps(SLOW_TAU_S), abs=1.0)


def test_known_overshoot():
    expected = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA**2))
    figures = settling(**record([second_order()] * 3))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("ringing_edge", [1, 2])
def test_overshoot_on_either_edge(ringing_edge):
    expected = 100 * math.exp(-math.pi * ZETA / math.sqrt(1 - ZETA**2))
    shapes = [first_order(TAU_S)] * 3
    shapes[ringing_edge] = second_order()
    figures = settling(**record(shapes))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.05)


def test_codes_and_worst(tmp_path):
    taus = {0: 120e-12, 16: SLOW_TAU_S, 31: 80e-12}
    write_records(tmp_path, {code: record([first_order(tau)] * 3) for code, tau in taus.items()})
    figures = measure(tmp_path)
    assert list(figures) == FIGURES
    for code, tau in taus.items():
        assert figures[f"settle_code{code}_ps"] == pytest.approx(first_order_settle_ps(tau), abs=1.0)
        assert figures[f"overshoot_code{code}_pct"] == 0.0
    assert figures["settle_ps"] == figures["settle_code16_ps"]
    assert figures["overshoot_pct"] == 0.0


# REFUSED RECORDS

def expect_failure(columns, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        settling(**columns)


def test_no_step():
    columns = record()
    columns["vout"] = np.full_like(columns["vout"], 0.01)
    expect_failure(columns, "no step at 2.1 ns")


def test_step_below_a_quarter_of_full_scale():
    expect_failure(record(levels=[0.2 * level for level in LEVELS_V]), "no step at 2.1 ns")


def test_time_not_increasing():
    columns = record()
    columns["time"][2000] = columns["time"][1999]
    expect_failure(columns, "does not increase")


def test_record_ends_early():
    expect_failure(record(stop=5.5e-9), "ends at 5.5 ns, before the end of the last hold at 6.1 ns")


def test_record_starts_late():
    columns = {name: values[100:] for name, values in record().items()}
    expect_failure(columns, "after the first edge")


@pytest.mark.parametrize("slow_edge, hold_end", [(0, "2.1"), (1, "4.1"), (2, "6.1")])
def test_not_settled(slow_edge, hold_end):
    shapes = [first_order(TAU_S)] * 3
    shapes[slow_edge] = first_order(2e-9)
    expect_failure(record(shapes), f"not settled by the end of the hold at {hold_end} ns")


def test_nan_in_vout():
    columns = record()
    columns["vout"][3000] = np.nan
    expect_failure(columns, "vout holds NaN")


# FILE FAILURES

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="step_code0.txt: no such file"):
        measure(tmp_path)


@pytest.mark.parametrize("code", CODES)
def test_missing_code(tmp_path, code):
    write_records(tmp_path)
    (tmp_path / f"step_code{code}.txt").unlink()
    with pytest.raises(MeasurementError, match=f"step_code{code}.txt: no such file"):
        measure(tmp_path)


@pytest.mark.parametrize("code", CODES)
def test_garbled_file(tmp_path, code):
    write_records(tmp_path)
    (tmp_path / f"step_code{code}.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    with pytest.raises(MeasurementError, match=f"step_code{code}.txt: line 3 holds .* not a number"):
        measure(tmp_path)


def test_truncated_file(tmp_path):
    write_records(tmp_path)
    path = tmp_path / "step_code16.txt"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(MeasurementError, match="step_code16.txt: line 3052 has 1 values, expected 2"):
        measure(tmp_path)


def test_truncated_record(tmp_path):
    write_records(tmp_path, {31: record(stop=5e-9)})
    with pytest.raises(MeasurementError, match="step_code31.txt: record ends at 5 ns"):
        measure(tmp_path)


# COMMAND LINE

def test_command_prints_figures(tmp_path):
    write_records(tmp_path)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures[name] = float(value)
    assert list(figures) == FIGURES
    assert figures["settle_ps"] == pytest.approx(first_order_settle_ps(TAU_S), abs=1.0)


def test_command_fails_on_garbled_file(tmp_path):
    write_records(tmp_path)
    (tmp_path / "step_code0.txt").write_text((CASES / "wrdata_garbled.txt").read_text())
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert str(tmp_path / "step_code0.txt") in result.stderr
