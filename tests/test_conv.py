import pytest

from pfdmeas.conv import CODES, centre_lsb, code_errors, level_pwl, order, ramp, read_codes
from pfdmeas.wrdata import MeasurementError


def test_order_visits_every_code_half_a_scale_apart():
    codes = order()
    assert sorted(codes) == list(range(CODES))
    steps = [abs(b - a) for a, b in zip(codes, codes[1:])]
    assert min(steps) == 15 and max(steps) == 16


def test_ramp_rises_one_code_a_level_through_every_code():
    codes = ramp()
    assert codes[0] == 0 and codes[-1] == CODES - 1
    assert all(b - a == 1 for a, b in zip(codes, codes[1:]))


def test_levels_sit_between_thresholds_and_add_up_to_zero():
    assert centre_lsb(0) == -15.5 and centre_lsb(31) == 15.5
    assert sum(centre_lsb(code) for code in range(CODES)) == 0


def test_pwl_starts_at_zero_and_holds_each_level():
    points = level_pwl([3, 20], start_ns=2, period_ns=2, edge_ns=0.03).split()
    pairs = list(zip(points[::2], points[1::2]))
    assert pairs[0] == ("0n", "0")
    assert pairs[1] == ("0.03n", "4.5")
    assert pairs[2:] == [("2n", "4.5"), ("2.03n", "-12.5"), ("4n", "-12.5"), ("4.03n", "4.5")]


def test_one_wrong_code_counts_once_in_either_order():
    expected = order()
    read = list(expected)
    read[5] += 1
    assert code_errors(read, expected) == 1
    assert code_errors(expected, read) == 1
    assert code_errors(expected, expected) == 0


def test_read_codes():
    lines = [f"@@code {index} {code}" for index, code in enumerate(order())]
    assert read_codes(["noise"] + lines[::-1]) == order()


def test_read_codes_of_both_orders():
    codes = order() + ramp()
    lines = [f"@@code {index} {code}" for index, code in enumerate(codes)]
    assert read_codes(lines, len(codes)) == codes
    with pytest.raises(MeasurementError, match=r"levels \[63\]"):
        read_codes(lines[:-1], len(codes))


@pytest.mark.parametrize("broken, message", [
    ("@@code 4 x7", "reads 'x7'"),
    ("@@code 4 nan", "reads nan"),
    ("@@code 4 7.5", "between two codes"),
])
def test_garbled_code_fails(broken, message):
    lines = [f"@@code {index} {code}" for index, code in enumerate(order())]
    lines[4] = broken
    with pytest.raises(MeasurementError, match=message):
        read_codes(lines)


def test_missing_code_fails():
    lines = [f"@@code {index} {code}" for index, code in enumerate(order())]
    with pytest.raises(MeasurementError, match=r"levels \[31\]"):
        read_codes(lines[:-1])
    with pytest.raises(MeasurementError):
        code_errors([1, 2], [1, 2, 3])
