"""Held levels of the conversion record and the codes the channel gave them."""

from .bench import indexed
from .wrdata import MeasurementError

CODES = 32


def order():
    """Every code once, neighbours about half the full scale apart: 0, 16, 1, 17 ... 15, 31."""
    half = CODES // 2
    return [code for pair in zip(range(half), range(half, CODES)) for code in pair]


def ramp():
    """Every code once, rising by one code a level, so that each level comes from just below its
    lower threshold."""
    return list(range(CODES))


def centre_lsb(code):
    """A code's centre in LSB from the middle of the range, half an LSB from either threshold."""
    return code - (CODES - 1) / 2


def level_pwl(codes, start_ns, period_ns, edge_ns):
    """PWL points in LSB: zero at the operating point, the last code's level until start_ns, then
    one level a period with straight edges."""
    points = [(0.0, 0.0), (edge_ns, centre_lsb(codes[-1]))]
    previous = centre_lsb(codes[-1])
    for index, code in enumerate(codes):
        edge = start_ns + index * period_ns
        points += [(edge, previous), (edge + edge_ns, centre_lsb(code))]
        previous = centre_lsb(code)
    return " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)


def read_codes(lines, count=CODES):
    """Codes printed as '@@code INDEX VALUE', one for each of count levels, in record order."""
    values = {}
    for index, value in indexed(lines, "code").items():
        if abs(value - round(value)) > 0.01:
            raise MeasurementError(f"code {index} reads {value}, between two codes")
        values[index] = int(round(value))
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise MeasurementError(f"no code printed for levels {missing}")
    return [values[index] for index in range(count)]


def code_errors(codes, expected):
    if len(codes) != len(expected):
        raise MeasurementError(f"{len(codes)} codes read for {len(expected)} levels")
    return sum(1 for read, wanted in zip(codes, expected) if read != wanted)
