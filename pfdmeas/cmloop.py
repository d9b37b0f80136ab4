"""Common-mode loop gain and phase margin from a double-injection probe."""

import math
import sys
from pathlib import Path

import numpy as np

from .report import run
from .wrdata import MeasurementError, read_columns

CODES = (0, 31)
PHASE_AT_LOW_FREQUENCY_MAX = 45.0  # deg


def loop_gain(v1, i2):
    v1 = np.asarray(v1, dtype=complex)
    i2 = np.asarray(i2, dtype=complex)
    denominator = 1.0 - v1 + i2
    if np.any(denominator == 0.0):
        raise MeasurementError("loop gain is undefined where 1 - v1 + i2 is zero")
    return (v1 - i2) / denominator


def margin(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop):
        raise MeasurementError("frequency and loop gain differ in length")
    if len(frequency) < 2:
        raise MeasurementError(f"{len(frequency)} frequency points, at least 2 needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasurementError("frequency or loop gain holds NaN or infinity")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("frequency is not positive and increasing")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # LOW FREQUENCY
    if not magnitude[0] > 1.0:
        raise MeasurementError(
            f"loop gain is {magnitude[0]:.4g} at the lowest frequency, not above 1")
    if abs(phase[0]) > PHASE_AT_LOW_FREQUENCY_MAX:
        raise MeasurementError(
            f"loop is not negative feedback at low frequency (phase {phase[0]:.1f} deg)")

    # UNITY CROSSING
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"loop gain does not fall to 1 up to {frequency[-1]:.4g} Hz")
    upper = below[0]
    lower = upper - 1
    if magnitude[upper] == 0.0:
        raise MeasurementError(f"loop gain is exactly zero at {frequency[upper]:.4g} Hz")
    level = np.log(magnitude[lower:upper + 1])
    fraction = level[0] / (level[0] - level[1])
    log_frequency = np.log(frequency[lower:upper + 1])
    crossing = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    phase_at_crossing = phase[lower] + fraction * (phase[upper] - phase[lower])

    return {
        "loop_gain_db": 20.0 * math.log10(magnitude[0]),
        "ugb_hz": crossing,
        "pm_deg": 180.0 + float(phase_at_crossing),
    }


def worst(margins):
    """Combine the margins of every gain code, keyed by code."""
    weakest = min(margins, key=lambda code: margins[code]["pm_deg"])
    figures = {"pm_deg": margins[weakest]["pm_deg"]}
    for code in margins:
        figures[f"pm{code}_deg"] = margins[code]["pm_deg"]
    figures["ugb_mhz"] = margins[weakest]["ugb_hz"] / 1e6
    figures["loop_gain_db"] = min(result["loop_gain_db"] for result in margins.values())
    return figures


def measure(folder):
    margins = {}
    for code in CODES:
        path = Path(folder) / f"cmloop_{code}.txt"
        columns = read_columns(path, ["frequency", "v1re", "v1im", "i2re", "i2im"], min_rows=2)
        try:
            loop = loop_gain(columns["v1re"] + 1j * columns["v1im"],
                             columns["i2re"] + 1j * columns["i2im"])
            margins[code] = margin(columns["frequency"], loop)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return worst(margins)


if __name__ == "__main__":
    sys.exit(run("pfdmeas.cmloop", measure))
