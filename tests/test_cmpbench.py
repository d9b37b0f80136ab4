import numpy as np
import pytest

from pfdmeas import cmpbench
from pfdmeas.trim import NgspiceComparators
from pfdmeas.wrdata import MeasurementError

VDD = 1.2
LSB = 15.625e-3


def ramp(start, stop, times, begin, end):
    """A straight edge from start to stop between begin and end, sampled at times."""
    return np.interp(times, [begin, end], [start, stop])


# CROSSINGS

def test_crossing_interpolates_a_rising_edge():
    time = np.linspace(0, 1e-9, 1001)
    values = ramp(0.0, VDD, time, 0.4e-9, 0.6e-9)
    assert cmpbench.crossing(time, values, VDD / 2, 0.0) == pytest.approx(0.5e-9, abs=1e-14)


def test_crossing_finds_a_falling_edge_after_start_only():
    time = np.linspace(0, 1e-9, 1001)
    values = np.where(time < 0.2e-9, ramp(0.0, VDD, time, 0.1e-9, 0.15e-9),
                      ramp(VDD, 0.0, time, 0.7e-9, 0.8e-9))
    assert cmpbench.crossing(time, values, VDD / 2, 0.3e-9) == pytest.approx(0.75e-9, abs=1e-14)
    assert cmpbench.crossing(time, values, VDD / 2, 0.0) == pytest.approx(0.125e-9, abs=1e-14)


def test_crossing_that_never_comes_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        cmpbench.crossing(time, np.zeros_like(time), VDD / 2, 0.0)


# WAVEFORMS

def test_decision_waveforms_decide_the_other_way_first():
    first = cmpbench.STROBE + cmpbench.PERIOD / 2
    for sign in (1, -1):
        (points,) = cmpbench.decision_waveforms([0.1], sign, LSB / 64, late=False)
        assert points[0] == (0.0, -sign * LSB)
        assert points[1] == (first, -sign * LSB)
        assert points[2][1] == sign * LSB / 64
        assert len(points) == 3


def test_late_step_goes_to_the_opposite_full_scale():
    second = cmpbench.STROBE + cmpbench.PERIOD
    trip = -0.234
    (points,) = cmpbench.decision_waveforms([trip], 1, LSB / 4, late=True)
    time, level = points[-1]
    assert time == pytest.approx(second + cmpbench.LATE + 30e-12)
    # The waveform adds to the DC level, which sits at the trip point.
    assert trip + level == pytest.approx(-cmpbench.FULL_SCALE)


def test_history_returns_to_the_level_when_tracking_resumes():
    (points,) = cmpbench.history([16], -LSB)
    assert points[0][1] == -LSB and points[-1][1] == 0.0
    assert points[-1][0] > cmpbench.STROBE + cmpbench.PERIOD / 2


def test_step_lines_split_the_difference_between_sides():
    lines = cmpbench.step_lines([1], [[(0.0, 0.0), (1e-9, 0.02)]])
    assert lines == ["alter @vsp1[pwl] = [ 0 0 1e-09 0.01 ]", "alter @vsn1[pwl] = [ 0 -0 1e-09 -0.01 ]"]


# JUDGING

def table(delays, finals, flips=None, late=False):
    """q waveforms with known delays after the second strobe."""
    time = np.linspace(0, 4.3e-9, 4301)
    strobe = cmpbench.STROBE + cmpbench.PERIOD
    columns = {"time": time, "v(clk)": ramp(0.0, VDD, time, strobe - 15e-12, strobe + 15e-12)}
    columns["v(clk)"] = np.where(time < strobe - 1e-9, 0.0, columns["v(clk)"])
    for k, delay, final, flip in zip(cmpbench.COMPARATORS, delays, finals, flips or [False] * 3):
        start, stop = (0.0, VDD) if final else (VDD, 0.0)
        q = ramp(start, stop, time, strobe + delay - 10e-12, strobe + delay + 10e-12)
        if flip:
            q = np.where(time > strobe + cmpbench.LATE + 0.2e-9, start, q)
        columns[f"v(q{k})"] = q
    return columns


def test_judge_reads_each_delay_and_side():
    delays = [300e-12, 250e-12, 410e-12]
    measured, right, flipped = cmpbench.judge_decisions(table(delays, [True, True, False]),
                                                        cmpbench.COMPARATORS, VDD, 1, late=False)
    assert np.allclose(measured, delays, atol=1e-13)
    assert list(right) == [True, True, False]
    assert not flipped.any()


def test_judge_counts_a_late_flip():
    measured, right, flipped = cmpbench.judge_decisions(
        table([300e-12] * 3, [False] * 3, flips=[False, True, False]), cmpbench.COMPARATORS, VDD, -1,
        late=True)
    assert list(right) == [True] * 3
    assert list(flipped) == [False, True, False]


def test_judge_fails_when_q_never_moves():
    columns = table([300e-12] * 3, [True] * 3)
    columns["v(q16)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        cmpbench.judge_decisions(columns, cmpbench.COMPARATORS, VDD, 1, late=False)


# DECKS AND SESSIONS

def test_alter_lines_write_sign_and_magnitude():
    bank = NgspiceComparators(
        None, levels=[("vlp1", "vln1"), ("vlp16", "vln16")],
        trims=[[f"vt1_{b}" for b in range(5, -1, -1)], [f"vt16_{b}" for b in range(5, -1, -1)]],
        outputs=["q1", "q16"], tran="tran 1p 1n", vdd=VDD, common_mode=0.65)
    lines = bank.alter_lines([0.01, -0.02], [5, -16])
    assert "alter vlp1 dc = 0.655" in lines and "alter vln1 dc = 0.645" in lines
    assert "alter vlp16 dc = 0.64" in lines and "alter vln16 dc = 0.66" in lines
    # +5: sign high, bits 2 and 0; -16: sign low, bit 4
    assert "alter vt1_5 dc = 1.2" in lines and "alter vt1_2 dc = 1.2" in lines and "alter vt1_0 dc = 1.2" in lines
    assert "alter vt1_1 dc = 0" in lines
    assert "alter vt16_5 dc = 0" in lines and "alter vt16_4 dc = 1.2" in lines and "alter vt16_0 dc = 0" in lines


def test_read_values_takes_its_tag_only():
    lines = ["@@latch 0 1e-3", "noise", "@@latch 2 -2.5e-3", "@@q 1 0.5"]
    assert cmpbench.read_values(lines, "latch") == {0: 1e-3, 2: -2.5e-3}


def test_read_values_rejects_a_garbled_value():
    with pytest.raises(MeasurementError):
        cmpbench.read_values(["@@latch 0 nan)"], "latch")


def test_deck_wires_each_comparator_to_its_taps(tmp_path):
    text = cmpbench.deck("title", "header.spice", "cells.spice")
    assert text.startswith("title\n") and text.rstrip().endswith(".end")
    assert "xc1 inp1 inn1 tap1 tap31 clk vbf vbr vbt t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 q1 vdd 0 pfc_comparator" in text
    assert "xc31 inp31 inn31 tap31 tap1 clk" in text
    assert "rlp16 sp16 inp16 9300" in text and "cln16 inn16 0 10f" in text
    assert text.count("rtap") == 32


def test_ideal_thresholds_span_the_ladder():
    assert cmpbench.ideal_threshold(1) == pytest.approx(-15 * LSB)
    assert cmpbench.ideal_threshold(31) == pytest.approx(15 * LSB)


def test_spiceinit_needs_the_kits_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no library here\n")
    with pytest.raises(MeasurementError):
        cmpbench.spiceinit(header)


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        cmpbench.environment("SIGNOFF_DIR")
