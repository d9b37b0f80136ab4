import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pfdmeas.cmloop import loop_gain, margin, measure, worst
from pfdmeas.wrdata import MeasurementError
from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parent.parent

SWEEP = np.logspace(3, 11, 801)  # Hz, 100 points per decade
FIGURES = ["pm_deg", "pm0_deg", "pm31_deg", "ugb_mhz", "loop_gain_db"]


# NODAL MODEL OF THE BROKEN LOOP

def probe_runs(frequency, forward, admittance_a, admittance_b, reverse=0.0, bridge=0.0):
    """v(b) of the voltage run and the probe current of the current run.

    Unknowns are v(a), v(b) and the current from a through the probe source to b.
    """
    count = len(frequency)
    forward, admittance_a, admittance_b, reverse, bridge = (
        np.broadcast_to(np.asarray(value, dtype=complex), (count,))
        for value in (forward, admittance_a, admittance_b, reverse, bridge))
    matrix = np.zeros((count, 3, 3), dtype=complex)
    matrix[:, 0] = np.stack([-admittance_a - bridge, forward + bridge, -np.ones(count)], axis=1)
    matrix[:, 1] = np.stack([reverse + bridge, -admittance_b - bridge, np.ones(count)], axis=1)
    matrix[:, 2] = [1, -1, 0]

    def solve(voltage, current):
        right = np.zeros((count, 3, 1), dtype=complex)
        right[:, 1, 0] = -current
        right[:, 2, 0] = voltage
        return np.linalg.solve(matrix, right)[:, :, 0]

    v1 = solve(1.0, 0.0)[:, 1]
    i2 = solve(0.0, 1.0)[:, 2]
    return v1, i2


class Loop:
    """Loop of a transconductance with up to two extra poles, Ro and Ca on a, Cb on b."""

    def __init__(self, gm=1e-3, ro=100e3, ca=0.5e-12, cb=1.5e-12, poles_hz=(150e6,), sign=-1.0):
        self.gain = gm * ro
        self.dominant = 1 / (ro * (ca + cb))
        self.poles = [2 * np.pi * pole for pole in poles_hz]
        self.gm, self.ro, self.ca, self.cb, self.sign = gm, ro, ca, cb, sign

    def transfer(self, omega):
        s = 1j * omega
        response = np.ones_like(s)
        for pole in self.poles:
            response = response / (1 + s / pole)
        return s, response

    def runs(self, frequency, **reverse_path):
        s, response = self.transfer(2 * np.pi * frequency)
        forward = self.sign * self.gm * response
        return probe_runs(frequency, forward, 1 / self.ro + s * self.ca, s * self.cb, **reverse_path)

    def expected(self, omega):
        s, response = self.transfer(omega)
        return self.gain * response / (1 + s / self.dominant)

    def unity(self):
        low, high = self.dominant, 1e3 * self.gain * self.dominant
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.expected(middle)) > 1 else (low, middle)
        omega = math.sqrt(low * high)
        margin_deg = 180 - math.degrees(math.atan(omega / self.dominant)) - sum(
            math.degrees(math.atan(omega / pole)) for pole in self.poles)
        return omega / (2 * np.pi), margin_deg


def write_loop(path, loop, frequency=SWEEP):
    v1, i2 = loop.runs(frequency)
    write_wrdata(path, {"frequency": frequency, "v1re": v1.real, "v1im": v1.imag,
                        "i2re": i2.real, "i2im": i2.imag})


def run_command(folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "pfdmeas.cmloop", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_loop_gain_of_unilateral_loop():
    loop = Loop(poles_hz=(150e6, 2e9))
    v1, i2 = loop.runs(SWEEP)
    expected = -(loop.sign * loop.gm * loop.transfer(2 * np.pi * SWEEP)[1]) / (
        1 / loop.ro + 2j * np.pi * SWEEP * (loop.ca + loop.cb))
    assert loop_gain(v1, i2) == pytest.approx(expected, rel=1e-9)
    assert loop_gain(v1, i2)[0].real > 0


def test_one_pole_loop():
    loop = Loop(poles_hz=())
    result = margin(SWEEP, loop_gain(*loop.runs(SWEEP)))
    amplification = loop.gain
    omega = math.sqrt(amplification ** 2 - 1) * loop.dominant
    lowest = abs(loop.expected(2 * np.pi * SWEEP[0]))
    assert result["loop_gain_db"] == pytest.approx(20 * math.log10(lowest), abs=1e-9)
    assert result["ugb_hz"] == pytest.approx(omega / (2 * np.pi), rel=1e-4)
    assert result["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(omega / loop.dominant)), abs=0.01)


def test_two_pole_loop():
    loop = Loop(poles_hz=(120e6,))
    amplification, first, second = loop.gain, loop.dominant, loop.poles[0]
    # |T| = 1 is a quadratic in omega squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - amplification ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    assert 55 < phase_margin < 65
    result = margin(SWEEP, loop_gain(*loop.runs(SWEEP)))
    assert result["ugb_hz"] == pytest.approx(omega / (2 * np.pi), rel=1e-4)
    assert result["pm_deg"] == pytest.approx(phase_margin, abs=0.01)


def test_phase_unwrapped_past_180():
    loop = Loop(gm=5e-3, poles_hz=(50e6, 80e6))
    unity_hz, phase_margin = loop.unity()
    assert phase_margin < 0
    result = margin(SWEEP, loop_gain(*loop.runs(SWEEP)))
    assert result["ugb_hz"] == pytest.approx(unity_hz, rel=1e-4)
    assert result["pm_deg"] == pytest.approx(phase_margin, abs=0.01)


def test_reverse_path_matches_middlebrook():
    loop = Loop(poles_hz=(150e6,))
    s = 2j * np.pi * SWEEP
    v1, i2 = loop.runs(SWEEP, reverse=2e-5, bridge=s * 0.2e-12 + 1e-6)
    voltage_gain = -(v1 + 1) / v1
    current_gain = -i2 / (i2 + 1)
    loop_value = loop_gain(v1, i2)
    assert 1 / (1 + loop_value) == pytest.approx(1 / (1 + voltage_gain) + 1 / (1 + current_gain), rel=1e-9)
    # The reverse path must be visible, or the check above proves nothing new
    assert not np.allclose(loop_value, loop.expected(2 * np.pi * SWEEP), rtol=1e-3)


# WORST OF THE TWO CODES

WEAK = Loop(gm=2e-3, poles_hz=(120e6,))  # smaller margin, more loop gain
STRONG = Loop(gm=1e-3, ro=50e3, poles_hz=(300e6,))  # larger margin, less loop gain


def test_loops_differ_as_intended():
    weak = margin(SWEEP, loop_gain(*WEAK.runs(SWEEP)))
    strong = margin(SWEEP, loop_gain(*STRONG.runs(SWEEP)))
    assert weak["pm_deg"] < strong["pm_deg"] - 5
    assert weak["loop_gain_db"] > strong["loop_gain_db"] + 5
    assert weak["ugb_hz"] != pytest.approx(strong["ugb_hz"], rel=0.05)


@pytest.mark.parametrize("code_weak, code_strong", [(0, 31), (31, 0)])
def test_worst_code_is_picked(tmp_path, code_weak, code_strong):
    write_loop(tmp_path / f"cmloop_{code_weak}.txt", WEAK)
    write_loop(tmp_path / f"cmloop_{code_strong}.txt", STRONG)
    weak = margin(SWEEP, loop_gain(*WEAK.runs(SWEEP)))
    strong = margin(SWEEP, loop_gain(*STRONG.runs(SWEEP)))

    figures = measure(tmp_path)
    assert list(figures) == FIGURES
    assert figures["pm_deg"] == pytest.approx(weak["pm_deg"], abs=1e-6)
    assert figures[f"pm{code_weak}_deg"] == pytest.approx(weak["pm_deg"], abs=1e-6)
    assert figures[f"pm{code_strong}_deg"] == pytest.approx(strong["pm_deg"], abs=1e-6)
    assert figures["ugb_mhz"] == pytest.approx(weak["ugb_hz"] / 1e6, rel=1e-6)
    assert figures["loop_gain_db"] == pytest.approx(strong["loop_gain_db"], abs=1e-6)


@pytest.mark.parametrize("order", [(0, 31), (31, 0)])
def test_worst_of_margins(order):
    margins = {
        order[0]: {"loop_gain_db": 30.0, "ugb_hz": 80e6, "pm_deg": 58.0},
        order[1]: {"loop_gain_db": 25.0, "ugb_hz": 120e6, "pm_deg": 71.0},
    }
    figures = worst(margins)
    assert figures["pm_deg"] == 58.0
    assert figures[f"pm{order[0]}_deg"] == 58.0
    assert figures[f"pm{order[1]}_deg"] == 71.0
    assert figures["ugb_mhz"] == pytest.approx(80.0)
    assert figures["loop_gain_db"] == 25.0


# LOOP FAILURES

def test_positive_feedback():
    loop = Loop(sign=1.0)
    with pytest.raises(MeasurementError, match="not negative feedback at low frequency"):
        margin(SWEEP, loop_gain(*loop.runs(SWEEP)))


def test_no_unity_crossing():
    sweep = np.logspace(3, 6, 61)
    with pytest.raises(MeasurementError, match="does not fall to 1"):
        margin(sweep, loop_gain(*Loop().runs(sweep)))


def test_loop_gain_below_one():
    loop = Loop(gm=5e-6)
    with pytest.raises(MeasurementError, match="not above 1"):
        margin(SWEEP, loop_gain(*loop.runs(SWEEP)))


def test_frequency_not_increasing():
    sweep = SWEEP.copy()
    sweep[10] = sweep[9]
    with pytest.raises(MeasurementError, match="not positive and increasing"):
        margin(sweep, loop_gain(*Loop().runs(SWEEP)))


# FILE FAILURES

def write_pair(folder, code31=None):
    write_loop(folder / "cmloop_0.txt", Loop())
    write_loop(folder / "cmloop_31.txt", code31 or Loop(poles_hz=(200e6,)))


def file_failure(folder, name, phrase):
    with pytest.raises(MeasurementError, match=phrase) as failure:
        measure(folder)
    assert name in str(failure.value)


def test_missing_file(tmp_path):
    write_loop(tmp_path / "cmloop_0.txt", Loop())
    file_failure(tmp_path, "cmloop_31.txt", "no such file")


def test_missing_column(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / "cmloop_0.txt"
    path.write_text(path.read_text().replace("i2im", "i2imag", 1))
    file_failure(tmp_path, "cmloop_0.txt", "no column named 'i2im'")


def test_non_numeric_cell(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / "cmloop_31.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "E+-", 1)
    path.write_text("\n".join(lines) + "\n")
    file_failure(tmp_path, "cmloop_31.txt", "line 8 holds .* not a number")


def test_truncated_row(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / "cmloop_31.txt"
    path.write_text(path.read_text()[:-40])
    file_failure(tmp_path, "cmloop_31.txt", "has 4 values, expected 5")


def test_too_few_rows(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / "cmloop_0.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    file_failure(tmp_path, "cmloop_0.txt", "1 data rows, at least 2 needed")


def test_positive_feedback_file(tmp_path):
    write_pair(tmp_path, code31=Loop(sign=1.0))
    file_failure(tmp_path, "cmloop_31.txt", "not negative feedback")


# COMMAND LINE

def test_command_prints_figures(tmp_path):
    write_pair(tmp_path)
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == FIGURES
    for line in result.stdout.splitlines():
        float(line.split(" = ")[1])


def test_command_fails_on_positive_feedback(tmp_path):
    write_pair(tmp_path, code31=Loop(sign=1.0))
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "cmloop_31.txt" in result.stderr
    assert "not negative feedback" in result.stderr


def test_command_fails_without_crossing(tmp_path):
    sweep = np.logspace(3, 6, 61)
    write_loop(tmp_path / "cmloop_0.txt", Loop(), sweep)
    write_loop(tmp_path / "cmloop_31.txt", Loop(), sweep)
    result = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cmloop_0.txt" in result.stderr
