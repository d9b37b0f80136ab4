"""Harmonic distortion, gain, swing and power from a coherent transient record."""

import math
import sys
from pathlib import Path

import numpy as np

from .report import run
from .wrdata import MeasurementError, read_columns

STEP_SPREAD_MAX = 1e-6
MIN_ROWS = 8  # N = 7 is the shortest record that holds 3M below N/2
TONE_FLOOR = 1e-9  # fundamental relative to the record's peak, below which there is no tone


def _fundamental_bin(amplitude):
    return int(np.argmax(amplitude[1:])) + 1


def _dbc(name, harmonic, fundamental):
    harmonic = float(harmonic)
    if harmonic == 0.0:
        raise MeasurementError(f"{name} bin is exactly zero, its level in dBc is undefined")
    return 20.0 * math.log10(harmonic / fundamental)


def harmonics(time, vout, vin, supply_w):
    columns = {"time": time, "vout": vout, "vin": vin, "supply_w": supply_w}
    time, vout, vin, supply_w = (np.asarray(column, dtype=float) for column in columns.values())
    rows = len(time)
    if not len(vout) == len(vin) == len(supply_w) == rows:
        raise MeasurementError("columns differ in length")
    for name, column in zip(columns, (time, vout, vin, supply_w)):
        if not np.all(np.isfinite(column)):
            raise MeasurementError(f"{name} holds NaN or infinity")
    if rows < MIN_ROWS:
        raise MeasurementError(f"{rows} rows, at least {MIN_ROWS} needed")

    # SAMPLE GRID
    # The last row repeats the phase of the first and is dropped from the record.
    count = rows - 1
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        raise MeasurementError("time does not increase on every row")
    step = (time[-1] - time[0]) / count
    spread = (steps.max() - steps.min()) / step
    if spread >= STEP_SPREAD_MAX:
        raise MeasurementError(f"time step is not uniform (relative spread {spread:.3g})")

    # SPECTRA
    amplitude_out = 2.0 * np.abs(np.fft.rfft(vout[:count])) / count
    amplitude_in = 2.0 * np.abs(np.fft.rfft(vin[:count])) / count

    tone = _fundamental_bin(amplitude_out)
    fundamental = float(amplitude_out[tone])
    if fundamental == 0.0 or fundamental <= TONE_FLOOR * np.max(np.abs(vout[:count])):
        raise MeasurementError("vout holds no tone")
    if math.gcd(tone, count) != 1:
        raise MeasurementError(
            f"record is not coherent: fundamental in bin {tone} of {count} samples, "
            f"gcd {math.gcd(tone, count)}")
    if amplitude_in[tone] == 0.0 or amplitude_in[tone] <= TONE_FLOOR * np.max(np.abs(vin[:count])):
        raise MeasurementError("vin holds no tone")
    tone_in = _fundamental_bin(amplitude_in)
    if tone_in != tone:
        raise MeasurementError(f"fundamental of vin is in bin {tone_in}, of vout in bin {tone}")
    if 6 * tone >= count:
        raise MeasurementError(
            f"third harmonic (bin {3 * tone}) is not below Nyquist (bin {count / 2:g})")

    # FIGURES
    return {
        "hd3_dbc": _dbc("third harmonic", amplitude_out[3 * tone], fundamental),
        "hd2_dbc": _dbc("second harmonic", amplitude_out[2 * tone], fundamental),
        "gain_db": 20.0 * math.log10(fundamental / float(amplitude_in[tone])),
        "vout_mvppd": 2.0 * fundamental * 1e3,
        "power_mw": float(np.mean(supply_w[:count])) * 1e3,
        "tone_mhz": float(tone / (count * step)) / 1e6,
    }


def _record(path):
    columns = read_columns(path, ["time", "vout", "vin", "supply_w"], min_rows=MIN_ROWS)
    try:
        return harmonics(**columns)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def measure(folder):
    """Figures of the code-31 record, and the distortion and swing of the code-0 record."""
    figures = _record(Path(folder) / "hd3.txt")
    code0 = _record(Path(folder) / "hd3_code0.txt")
    figures["hd3_code0_dbc"] = code0["hd3_dbc"]
    figures["vout_code0_mvppd"] = code0["vout_mvppd"]
    return figures


if __name__ == "__main__":
    sys.exit(run("pfdmeas.hd3", measure))
