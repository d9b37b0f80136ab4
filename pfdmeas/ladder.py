"""Phase margins of the ladder's two amplifiers from their double-injection probes."""

import os
import sys
from pathlib import Path

from .cmloop import loop_gain, margin
from .report import run
from .wrdata import MeasurementError, read_columns

LOOPS = ("fs", "mid")


def kick_run():
    """The kick run (kick=1) prints its own figure and skips the probes."""
    value = os.environ.get("SIGNOFF_KICK", "0")
    try:
        return float(value) != 0.0
    except ValueError:
        raise MeasurementError(f"SIGNOFF_KICK is {value!r}, not a number") from None


def measure(folder):
    if kick_run():
        return {}

    margins = {}
    for name in LOOPS:
        path = Path(folder) / f"ladder_{name}.txt"
        columns = read_columns(path, ["frequency", "v1re", "v1im", "i2re", "i2im"], min_rows=2)
        try:
            loop = loop_gain(columns["v1re"] + 1j * columns["v1im"],
                             columns["i2re"] + 1j * columns["i2im"])
            margins[name] = margin(columns["frequency"], loop)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None

    figures = {"pm_deg": min(result["pm_deg"] for result in margins.values())}
    for name in LOOPS:
        figures[f"pm_{name}_deg"] = margins[name]["pm_deg"]
    for name in LOOPS:
        figures[f"ugb_{name}_mhz"] = margins[name]["ugb_hz"] / 1e6
    return figures


if __name__ == "__main__":
    sys.exit(run("pfdmeas.ladder", measure))
