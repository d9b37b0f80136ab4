"""Power-down current, wake time, keeper level and output levels from the pd bench's records."""

import sys
from pathlib import Path

import numpy as np

from .report import run
from .step import TOLERANCE_V, band_entry
from .wrdata import MeasurementError, read_columns

# TIMING OF benches/pd.sp
CODES = (0, 31)
TONE_HZ = 10e6
HOLD_S = 0.3e-6
WINDOW_S = 1.2e-6
EDGE_S = 100e-12
FALLS = {"fall0": HOLD_S, "fall1": HOLD_S + 0.25 / TONE_HZ}  # zero crossing, crest

# LIMITS OF THE MEASUREMENT
WAKE_WINDOW_S = 1e-6  # common mode read at the end of this
AVERAGE_S = 2 / TONE_HZ  # whole tone periods before pd falls
FULL_SCALE_V = 0.5
COLUMNS = ["time", "vout", "vcm", "vgcm", "idd", "vlow"]
MIN_ROWS = 2
TIME_SLACK_S = 1e-15


def _mean(time, values, start, stop):
    """Time average between start and stop, by the trapezoid rule on the record's own points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def _check(columns, name):
    time = columns["time"]
    if np.any(np.diff(time) <= 0.0):
        raise MeasurementError(f"{name}: time does not increase on every row")
    if time[0] > TIME_SLACK_S:
        raise MeasurementError(f"{name}: record starts at {time[0] * 1e9:g} ns, not at 0")
    stop = HOLD_S + WINDOW_S
    if time[-1] < stop - TIME_SLACK_S:
        raise MeasurementError(f"{name}: record ends at {time[-1] * 1e6:g} us, before {stop * 1e6:g} us")


def wake(time, error, fall):
    """Time after fall beyond which every sample of error stays within the tolerance.

    A record that is still outside at its last sample gives its own span after fall, a lower bound.
    """
    after = time > fall
    entry, settled = band_entry(time[after], error[after])
    return (0.0 if entry is None else entry - fall), settled


def compare(on, down, fall):
    """Figures of one pd run against the always-on run of the same code."""
    time = down["time"]
    error = down["vout"] - np.interp(time, on["time"], on["vout"])
    start = HOLD_S - AVERAGE_S
    wake_s, settled = wake(time, error, fall)
    end = fall + WAKE_WINDOW_S
    return {
        "idd_pd": _mean(time, down["idd"], start, HOLD_S),
        "keeper": _mean(time, down["vgcm"], start, HOLD_S) - _mean(on["time"], on["vgcm"], start, HOLD_S),
        "out_pd": _mean(time, down["vlow"], start, HOLD_S),
        "wake": wake_s,
        "settled": settled,
        "cm_wake": _mean(time, down["vcm"], end - 1 / TONE_HZ, end),
        "offset_end": _mean(time, error, time[-1] - 1 / TONE_HZ, time[-1]),
    }


def always_on(on):
    """Supply current and output swing of the always-on run over the averaging window."""
    start = HOLD_S - AVERAGE_S
    window = (on["time"] >= start) & (on["time"] <= HOLD_S)
    return _mean(on["time"], on["idd"], start, HOLD_S), float(np.ptp(on["vout"][window]))


def _record(folder, code, run_name):
    path = Path(folder) / f"pd_code{code}_{run_name}.txt"
    columns = read_columns(path, COLUMNS, min_rows=MIN_ROWS)
    _check(columns, path)
    return columns


def measure(folder):
    figures, unsettled = {}, []
    worst = {"idd_pd_ua": 0.0, "idd_pd_pct": 0.0, "keeper_mv": 0.0, "out_pd_mv": 0.0, "cm_wake_mv": 0.0,
             "offset_end_mv": 0.0}
    active, swings = [], []
    for code in CODES:
        on = _record(folder, code, "on")
        idd_on, swing = always_on(on)
        active.append(idd_on)
        swings.append(swing)
        wakes = []
        for run_name, fall in FALLS.items():
            found = compare(on, _record(folder, code, run_name), fall + EDGE_S / 2)
            wakes.append(found["wake"])
            if not found["settled"]:
                unsettled.append(f"code {code} {run_name}")
            worst["idd_pd_ua"] = max(worst["idd_pd_ua"], found["idd_pd"] * 1e6)
            worst["idd_pd_pct"] = max(worst["idd_pd_pct"], 100 * found["idd_pd"] / idd_on)
            worst["keeper_mv"] = max(worst["keeper_mv"], abs(found["keeper"]) * 1e3)
            worst["out_pd_mv"] = max(worst["out_pd_mv"], found["out_pd"] * 1e3)
            worst["cm_wake_mv"] = max(worst["cm_wake_mv"], abs(found["cm_wake"]) * 1e3)
            worst["offset_end_mv"] = max(worst["offset_end_mv"], abs(found["offset_end"]) * 1e3)
        figures[f"wake_code{code}_ns"] = max(wakes) * 1e9
    figures["wake_ns"] = max(figures[f"wake_code{code}_ns"] for code in CODES)
    figures["idd_on_ma"] = min(active) * 1e3
    # The bench sets the input from the small-signal gain, so a circuit that compresses swings off
    # full scale. The swing farthest from it is printed, not judged.
    figures["swing_on_mvppd"] = max(swings, key=lambda swing: abs(swing - FULL_SCALE_V)) * 1e3
    figures.update(worst)
    figures["wake_unsettled"] = len(unsettled)
    if unsettled:
        print(f"pfdmeas.pd: not within {TOLERANCE_V * 1e3:.3g} mV of the always-on run by the end of the record "
              f"({', '.join(unsettled)}), so its wake figure is the record's span after pd falls, a lower bound",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(run("pfdmeas.pd", measure))
