"""Settling time and overshoot after full-scale output steps."""

import sys
from pathlib import Path

import numpy as np

from .report import run
from .wrdata import MeasurementError, read_columns

CODES = (0, 16, 31)
EDGES_S = (0.1e-9, 2.1e-9, 4.1e-9)  # input edges of benches/step.sp
MEASURED_EDGES_S = EDGES_S[1:]  # the first edge starts from the operating point, a half step
HOLD_S = 2.0e-9
FULL_SCALE_V = 0.5
TOLERANCE_V = FULL_SCALE_V / 64  # half an LSB of the 5-bit flash
MIN_STEP_V = FULL_SCALE_V / 4
STILL_FRACTION = 0.1  # tail of every hold that must stay within the tolerance
TIME_SLACK_S = 1e-15  # rounding of the last time point
MIN_ROWS = 2


def _level(time, vout, at):
    return float(np.interp(at, time, vout))


def _check_still(time, vout, end):
    tail = STILL_FRACTION * HOLD_S
    window = (time >= end - tail) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(
            f"fewer than 2 samples in the last {tail * 1e12:g} ps of the hold ending at {end * 1e9:g} ns")
    distance = float(np.max(np.abs(vout[window] - _level(time, vout, end))))
    if distance > TOLERANCE_V:
        raise MeasurementError(
            f"output has not settled by the end of the hold at {end * 1e9:g} ns "
            f"(moves {distance * 1e3:.3g} mV in its last {tail * 1e12:g} ps)")


def band_entry(time, error, tolerance=TOLERANCE_V):
    """Time after which every sample of error stays within the tolerance, and whether it does.

    The time is interpolated between the last sample outside and the next. It is None when no
    sample is outside, and the last sample's time, with False, when that sample is outside.
    """
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return None, True
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1]), False
    target = tolerance * np.sign(error[last])
    fraction = (error[last] - target) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last])), True


def _edge(time, vout, start):
    end = start + HOLD_S
    initial = _level(time, vout, start)
    final = _level(time, vout, end)
    step = final - initial
    if abs(step) < MIN_STEP_V:
        raise MeasurementError(f"no step at {start * 1e9:g} ns (output moves {step * 1e3:.3g} mV)")

    window = (time >= start) & (time <= end)
    times = time[window]
    error = vout[window] - final

    # SETTLING
    # The tail check keeps the last sample inside the tolerance.
    entry, _ = band_entry(times, error)
    settle = 0.0 if entry is None else entry - start

    # OVERSHOOT
    excursion = float(np.max(np.sign(step) * error))
    overshoot = max(excursion, 0.0) / abs(step) * 100.0
    return settle, overshoot


def settling(time, vout):
    time, vout = (np.asarray(column, dtype=float) for column in (time, vout))
    if len(time) != len(vout):
        raise MeasurementError("columns differ in length")
    for name, column in (("time", time), ("vout", vout)):
        if not np.all(np.isfinite(column)):
            raise MeasurementError(f"{name} holds NaN or infinity")
    if len(time) < MIN_ROWS:
        raise MeasurementError(f"{len(time)} rows, at least {MIN_ROWS} needed")
    if np.any(np.diff(time) <= 0.0):
        raise MeasurementError("time does not increase on every row")

    # RECORD SPAN
    last_end = EDGES_S[-1] + HOLD_S
    if time[0] > EDGES_S[0]:
        raise MeasurementError(
            f"record starts at {time[0] * 1e9:g} ns, after the first edge at {EDGES_S[0] * 1e9:g} ns")
    if time[-1] < last_end - TIME_SLACK_S:
        raise MeasurementError(
            f"record ends at {time[-1] * 1e9:g} ns, before the end of the last hold at {last_end * 1e9:g} ns")
    for start in EDGES_S:
        _check_still(time, vout, start + HOLD_S)

    # WORSE EDGE
    edges = [_edge(time, vout, start) for start in MEASURED_EDGES_S]
    return {
        "settle_ps": max(settle for settle, _ in edges) * 1e12,
        "overshoot_pct": max(overshoot for _, overshoot in edges),
    }


def _record(path):
    columns = read_columns(path, ["time", "vout"], min_rows=MIN_ROWS)
    try:
        return settling(**columns)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def measure(folder):
    """Settling time and overshoot of each code, the worse of its two edges, and the worst code."""
    records = {code: _record(Path(folder) / f"step_code{code}.txt") for code in CODES}
    figures = {f"settle_code{code}_ps": records[code]["settle_ps"] for code in CODES}
    figures.update({f"overshoot_code{code}_pct": records[code]["overshoot_pct"] for code in CODES})
    figures["settle_ps"] = max(record["settle_ps"] for record in records.values())
    figures["overshoot_pct"] = max(record["overshoot_pct"] for record in records.values())
    return figures


if __name__ == "__main__":
    sys.exit(run("pfdmeas.step", measure))
