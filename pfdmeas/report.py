"""Command-line frame shared by the measurements."""

import math
import os
import sys

from .wrdata import MeasurementError


def signoff_folder(arguments):
    if len(arguments) > 1:
        raise MeasurementError(f"expected at most one folder, got {len(arguments)} arguments")
    if arguments:
        return arguments[0]
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("no folder given and SIGNOFF_DIR is not set")
    return folder


def run(program, measure, arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        folder = signoff_folder(arguments)
        figures = measure(folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{folder}: {name} came out as {value}")
    except MeasurementError as error:
        message = " ".join(str(error).split())
        print(f"{program}: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0
