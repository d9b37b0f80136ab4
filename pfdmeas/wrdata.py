"""Reader for tables written by ngspice wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _shown(text, limit=24):
    shown = text if len(text) <= limit else text[:limit] + "..."
    return repr(shown)


def read_columns(path, names, min_rows=1):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # HEADER
    header_line, header = lines[0]
    if all(_is_number(field) for field in header):
        raise MeasurementError(f"{path}: line {header_line} holds numbers, expected a header of vector names")
    for name in header:
        if header.count(name) > 1:
            raise MeasurementError(f"{path}: column {name!r} appears more than once in the header")
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column named {name!r} (header has {', '.join(header)})")

    # ROWS
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} values, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path}: line {number} holds {_shown(bad)}, which is not a number") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows, dtype=float).reshape(len(rows), len(header))
    finite = np.isfinite(table)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        number = lines[1 + row][0]
        raise MeasurementError(f"{path}: column {header[column]!r} is {table[row, column]} at line {number}")

    return {name: table[:, header.index(name)].copy() for name in names}
