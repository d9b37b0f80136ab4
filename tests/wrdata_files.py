"""Writes ngspice wrdata tables for the tests."""

import numpy as np


def write_wrdata(path, columns, digits=15):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<{digits + 7}}" for name in names)]
    lines += ["".join(f"{value: .{digits}e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
