import shutil

import numpy as np
import pytest

from pfdmeas.trim import (MAGNITUDE_MAX, NgspiceComparators, Pipe, linearity, parse_decisions, search,
                          trip_points)
from pfdmeas.wrdata import MeasurementError

from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
LSB = 15.625e-3
WINDOW = 4 * LSB
FINAL_WINDOW = LSB / 2


class Comparators:
    """Comparators whose trip point is threshold + offset + code * step."""

    def __init__(self, thresholds, offsets, steps):
        self.thresholds = np.array(thresholds, dtype=float)
        self.offsets = np.array(offsets, dtype=float)
        self.steps = np.array(steps, dtype=float)
        self.runs = 0

    def __len__(self):
        return len(self.thresholds)

    def trip(self, codes):
        return self.thresholds + self.offsets + np.asarray(codes) * self.steps

    def decide(self, levels, codes):
        self.runs += 1
        return list(np.asarray(levels) > self.trip(codes))


def known_codes(offsets, steps):
    return np.clip(np.round(-np.asarray(offsets) / np.asarray(steps)), -MAGNITUDE_MAX, MAGNITUDE_MAX)


def run_search(comparators, steps=10, final_steps=8):
    return search(comparators, comparators.thresholds, WINDOW, steps, FINAL_WINDOW, final_steps)


# SEARCH

@pytest.mark.parametrize("order", [1, -1])
def test_offsets_of_both_signs_reach_their_codes(order):
    offsets = np.array([3.3e-3, -7.1e-3, 0.4e-3, -23.9e-3])[::order]
    steps = np.full(4, 2.0e-3)
    thresholds = np.array([-234e-3, 0.0, 15.6e-3, 234e-3])[::order]
    comparators = Comparators(thresholds, offsets, steps)
    codes, before, after = run_search(comparators)
    assert list(codes) == list(known_codes(offsets, steps))
    assert np.allclose(before - thresholds, offsets, atol=WINDOW / 2**9)
    assert np.all(np.abs(after - thresholds) <= steps / 2 + FINAL_WINDOW / 2**7)


@pytest.mark.parametrize("scale, expected", [(0.5, [-6, 11]), (2.0, [-6, 3])])
def test_step_differing_by_two(scale, expected):
    offsets = np.array([9.0e-3, -9.0e-3])
    steps = np.array([1.6e-3, 1.6e-3 * scale])
    comparators = Comparators([0.0, 0.0], offsets, steps)
    codes, _, after = run_search(comparators)
    assert list(codes) == list(known_codes(offsets, steps)) == expected
    assert np.all(np.abs(after) <= steps / 2 + FINAL_WINDOW / 2**7)


def test_nearer_of_last_two_codes():
    # 2.4 steps low ends on +2 (0.4 step left), 2.6 steps low on +3 (0.4 step left the other way)
    comparators = Comparators([0.0, 0.0], [-2.4e-3, -2.6e-3], [1e-3, 1e-3])
    codes, _, after = run_search(comparators)
    assert list(codes) == [2, 3]
    assert np.allclose(after, [-0.4e-3, 0.4e-3], atol=FINAL_WINDOW / 2**7)


def test_out_of_range_ends_on_full_scale():
    comparators = Comparators([0.0, 0.0], [-40e-3, 40e-3], [1e-3, 1e-3])
    codes, _, _ = run_search(comparators)
    assert list(codes) == [MAGNITUDE_MAX, -MAGNITUDE_MAX]


@pytest.mark.parametrize("offset", [80e-3, -80e-3, WINDOW * (1 - 2**-9)])
def test_trip_outside_window_fails(offset):
    comparators = Comparators([0.0], [offset], [1e-3])
    with pytest.raises(MeasurementError, match="outside their windows"):
        trip_points(comparators, [0], [-WINDOW], [WINDOW], 8)


def test_trip_inside_window_last_step():
    comparators = Comparators([0.0], [WINDOW * (1 - 2**-5)], [1e-3])
    assert trip_points(comparators, [0], [-WINDOW], [WINDOW], 8)[0] == pytest.approx(
        WINDOW * (1 - 2**-5), abs=WINDOW / 2**8)


def test_run_count():
    comparators = Comparators([0.0] * 3, [1e-3, -2e-3, 5e-3], [1.5e-3] * 3)
    run_search(comparators, steps=9, final_steps=6)
    assert comparators.runs == 9 + 1 + 5 + 2 * 6


# LINEARITY

def test_linearity_of_ideal_and_bent_flash():
    ideal = (np.arange(1, 32) - 16) * LSB
    assert linearity(ideal) == pytest.approx((0.0, 0.0), abs=1e-12)
    bent = ideal.copy()
    bent[10] += 0.2 * LSB
    dnl, inl = linearity(bent)
    assert dnl == pytest.approx(0.2, abs=1e-9)
    assert inl == pytest.approx(0.2, abs=1e-9)
    dnl, inl = linearity(bent[::-1] * -1)
    assert dnl == pytest.approx(0.2, abs=1e-9)


def test_linearity_refuses_reversed_or_short():
    with pytest.raises(MeasurementError):
        linearity([0.0, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        linearity([0.0, 1.0])


# NGSPICE RECORDS

def test_parse_decisions():
    lines = ["ngspice 4 -> echo", "@@q 1 1.2", "@@q 0 1.1e-3"]
    assert parse_decisions(lines, 2, 1.2) == ([False, True], 0)


def test_undecided_outputs_are_counted():
    lines = ["@@q 0 0.5", "@@q 1 0.7", "@@q 2 1.19"]
    assert parse_decisions(lines, 3, 1.2) == ([False, True, True], 2)


@pytest.mark.parametrize("lines, message", [
    (["@@q 0 1.2"], "no decision printed for comparators \\[1\\]"),
    (["@@q 0 1.2", "@@q 1 garbage"], "reads 'garbage'"),
    (["@@q 0 1.2", "@@q 1 nan"], "reads nan"),
])
def test_missing_or_garbled_record_fails(lines, message):
    with pytest.raises(MeasurementError, match=message):
        parse_decisions(lines, 2, 1.2)


def pipe_comparators(pipe, outputs=("q0", "q1")):
    return NgspiceComparators(
        pipe, levels=[("vp0", "vn0"), ("vp1", "vn1")],
        trims=[[f"vt{index}_{bit}" for bit in reversed(range(6))] for index in range(2)],
        outputs=list(outputs), tran="tran 1p 4p", vdd=1.2, common_mode=0.65)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_search_through_ngspice(tmp_path):
    deck = tmp_path / "comparators.sp"
    shutil.copy(CASES / "trim_comparators.sp", deck)
    with Pipe(deck) as pipe:
        comparators = pipe_comparators(pipe)
        codes, before, after = search(comparators, [0.0, 0.0], WINDOW, 10, FINAL_WINDOW, 8)
    assert list(codes) == [-2, 7]
    assert np.allclose(before, [3.3e-3, -7.1e-3], atol=WINDOW / 2**9)
    assert np.allclose(after, [-0.7e-3, -0.1e-3], atol=FINAL_WINDOW / 2**7)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_missing_node_fails_through_ngspice(tmp_path):
    deck = tmp_path / "comparators.sp"
    shutil.copy(CASES / "trim_comparators.sp", deck)
    with Pipe(deck) as pipe:
        comparators = pipe_comparators(pipe, outputs=("q0", "q7"))
        with pytest.raises(MeasurementError):
            comparators.decide([0.0, 0.0], [0, 0])


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such deck"):
        Pipe(tmp_path / "absent.sp")
