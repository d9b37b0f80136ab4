import math

import numpy as np
import pytest

from pfdmeas.hd3 import harmonics
from pfdmeas.model import (attenuator_law, cubic, gains, hd3_of_cubic, input_capacitance, pd_drop, poles,
                           worst_difference)
from pfdmeas.wrdata import MeasurementError

GAIN = 2.1
F1 = 1.7e9
F2 = 6.3e9
C3 = 1.5  # 1/V^2
PEAK = 0.15  # V
CIN0 = 2.5e-12
CIN31 = 0.86e-12
BEND = 0.55
CIN_HZ = 245e6


def sweep(f1=F1, f2=F2, gain=GAIN, points=121):
    frequency = np.logspace(7, 10, points)
    return frequency, gain / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def transfer(c3=C3, peak=PEAK, gain=GAIN, cycles=3, samples=200):
    x = peak * np.sin(2 * np.pi * cycles * np.arange(cycles * samples) / (cycles * samples))
    return x, gain * (x - c3 * x**3)


def code_table():
    codes = np.arange(32)
    return codes, 0.9 * 10 ** (0.2 * codes / 20)


# GAINS

def test_gains_in_code_order():
    codes, values = code_table()
    order = np.random.default_rng(1).permutation(32)
    assert gains(codes[order], values[order]) == pytest.approx(values, rel=0)
    assert gains(codes[::-1], values[::-1]) == pytest.approx(values, rel=0)


@pytest.mark.parametrize("change, phrase", [
    (lambda codes, values: (codes[:31], values[:31]), "31 codes, expected 32"),
    (lambda codes, values: (codes, values[:31]), "32 codes but 31 gains"),
    (lambda codes, values: (np.where(codes == 7, 8, codes), values), r"codes \[7\] are missing"),
    (lambda codes, values: (np.where(codes == 0, 32, codes), values), r"codes \[0\] are missing"),
    (lambda codes, values: (codes + np.where(codes == 3, 0.5, 0), values), "not a whole number"),
    (lambda codes, values: (codes, np.where(codes == 5, 0.0, values)), "gain of code 5 is not positive"),
    (lambda codes, values: (codes, np.where(codes == 9, -1.2, values)), "gain of code 9 is not positive"),
    (lambda codes, values: (codes, np.where(codes == 2, np.nan, values)), "gains holds NaN"),
    (lambda codes, values: (codes, values.astype(str)), "not an array of real numbers"),
])
def test_gains_bad_input(change, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        gains(*change(*code_table()))


# POLES

def test_poles_known_answer():
    f1, f2, gain = poles(*sweep())
    assert f1 == pytest.approx(F1, rel=1e-6)
    assert f2 == pytest.approx(F2, rel=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-9)


def test_poles_given_in_either_order():
    assert poles(*sweep(f1=F2, f2=F1)) == pytest.approx(poles(*sweep()), rel=1e-9)
    assert poles(*sweep(f1=4e9, f2=0.8e9))[:2] == pytest.approx((0.8e9, 4e9), rel=1e-6)


def test_poles_sign_of_gain():
    assert poles(*sweep(gain=-GAIN))[2] == pytest.approx(-GAIN, rel=1e-9)


def test_poles_linear_sweep():
    frequency = np.linspace(1e7, 1e10, 40)
    response = GAIN / ((1 + 1j * frequency / F1) * (1 + 1j * frequency / F2))
    assert poles(frequency, response)[:2] == pytest.approx((F1, F2), rel=1e-6)


def test_poles_close_pair():
    assert poles(*sweep(f1=3e9, f2=3.3e9))[:2] == pytest.approx((3e9, 3.3e9), rel=1e-6)


def test_poles_not_fooled_by_a_zero():
    # A peaking zero, as the degeneration MIMs give, pushes the second pole up and leaves the first.
    frequency, response = sweep()
    f1, f2, _ = poles(frequency, response * (1 + 1j * frequency / 5e9) / (1 + 1j * frequency / 20e9))
    assert F1 < f1 < 1.2 * F1
    assert f2 > 3 * F2


def pole_failure(frequency, response, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        poles(frequency, response)


def test_poles_too_few_points():
    frequency, response = sweep(points=3)
    pole_failure(frequency, response, "3 points, at least 4 needed")


def test_poles_frequency_not_increasing():
    frequency, response = sweep()
    frequency[40] = frequency[39]
    pole_failure(frequency, response, "does not increase")
    pole_failure(frequency[::-1], response[::-1], "does not increase")


def test_poles_nan():
    frequency, response = sweep()
    response[10] = complex(np.nan, 0)
    pole_failure(frequency, response, "response holds NaN")
    frequency, response = sweep()
    frequency[5] = np.nan
    pole_failure(frequency, response, "frequency holds NaN")


def test_poles_garbled_response():
    frequency, response = sweep()
    garbled = list(response)
    garbled[7] = "1.2553#391e-01"
    pole_failure(frequency, garbled, "not an array of numbers")


def test_poles_lengths_differ():
    frequency, response = sweep()
    pole_failure(frequency[:-1], response, "120 frequencies but 121 responses")


def test_poles_zero_frequency():
    frequency, response = sweep()
    frequency[0] = 0.0
    pole_failure(frequency, response, "not positive")


def test_poles_right_half_plane():
    frequency = np.logspace(7, 10, 61)
    pole_failure(frequency, 2 / (1 - 1j * frequency / 1e9), "pole fit")


def test_poles_single_pole():
    frequency = np.logspace(7, 10, 61)
    pole_failure(frequency, 2 / (1 + 1j * frequency / 2e9), "beyond 100 times the top")


def test_poles_delay():
    frequency = np.logspace(7, 10, 61)
    pole_failure(frequency, np.exp(-5j * frequency / 1e9), "miss the response")


# CUBIC

def test_cubic_known_answer():
    gain, c3 = cubic(*transfer())
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert c3 == pytest.approx(C3, rel=1e-9)


def test_cubic_sign():
    gain, c3 = cubic(*transfer(c3=-C3))
    assert c3 == pytest.approx(-C3, rel=1e-9)
    gain, c3 = cubic(*transfer(gain=-GAIN))
    assert (gain, c3) == pytest.approx((-GAIN, C3), rel=1e-9)


def test_cubic_discards_even_terms():
    x, y = transfer()
    gain, c3 = cubic(x, y + 0.4 * x**2 - 0.02)
    assert (gain, c3) == pytest.approx((GAIN, C3), rel=1e-9)


def test_cubic_phase_lag_over_whole_cycles():
    # A small lag of y behind x opens a loop that whole cycles average out.
    angle = 2 * np.pi * 4 * np.arange(800) / 800
    x = PEAK * np.sin(angle)
    lagged = PEAK * np.sin(angle - 0.01)
    gain, c3 = cubic(x, GAIN * (lagged - C3 * lagged**3))
    assert gain == pytest.approx(GAIN * math.cos(0.01), rel=1e-3)
    assert c3 == pytest.approx(C3, rel=1e-3)


def test_cubic_order_of_points_does_not_matter():
    x, y = transfer()
    order = np.argsort(x)
    assert cubic(x[order], y[order]) == pytest.approx((GAIN, C3), rel=1e-9)


@pytest.mark.parametrize("change, phrase", [
    (lambda x, y: (x[:10], y[:10]), "10 points, at least 16 needed"),
    (lambda x, y: (x, y[:-1]), "600 values of x but 599 of y"),
    (lambda x, y: (x / 10, y), "at least 50 mV needed"),
    (lambda x, y: (np.abs(x), y), "too lopsided"),
    (lambda x, y: (x, np.where(np.arange(len(y)) == 7, np.nan, y)), "y holds NaN"),
    (lambda x, y: (np.where(np.arange(len(x)) == 3, np.inf, x), y), "x holds NaN or infinity"),
    (lambda x, y: (np.sign(x) * PEAK, y), "too few distinct values"),
    (lambda x, y: (x, np.zeros_like(y)), "linear gain is zero"),
])
def test_cubic_bad_input(change, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        cubic(*change(*transfer()))


# THIRD HARMONIC OF THE CUBIC

@pytest.mark.parametrize("amplitude, c3", [(0.11, C3), (0.11, -C3), (0.3, 0.8), (0.05, 4.0)])
def test_hd3_of_cubic_against_fft(amplitude, c3):
    samples = 1024
    angle = 2 * np.pi * 7 * np.arange(samples) / samples
    x = amplitude * np.sin(angle)
    spectrum = np.abs(np.fft.rfft(x - c3 * x**3))
    expected = 20 * math.log10(spectrum[21] / spectrum[7])
    assert hd3_of_cubic(amplitude, c3) == pytest.approx(expected, abs=1e-9)


def test_hd3_of_cubic_against_harmonics():
    # The same figure from the bench's own extractor, on a coherent record of the cubic.
    samples = 128
    index = np.arange(samples + 1)
    x = 0.11 * np.sin(2 * np.pi * 7 * index / samples)
    figures = harmonics(time=index * 1e-11, vout=GAIN * (x - C3 * x**3), vin=x,
                        supply_w=np.full(samples + 1, 0.007))
    assert hd3_of_cubic(0.11, C3) == pytest.approx(figures["hd3_dbc"], abs=1e-6)


def test_hd3_of_cubic_rises_40_db_a_decade():
    assert hd3_of_cubic(0.01, C3) - hd3_of_cubic(0.001, C3) == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("amplitude, c3, phrase", [
    (0.0, C3, "amplitude is not positive"),
    (-0.1, C3, "amplitude is not positive"),
    (0.1, 0.0, "c3 is exactly zero"),
    (np.nan, C3, "must be finite"),
    (0.1, np.inf, "must be finite"),
    (0.2, 1 / (0.75 * 0.2**2), "fundamental cancels"),
])
def test_hd3_of_cubic_bad_input(amplitude, c3, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        hd3_of_cubic(amplitude, c3)


# INPUT CAPACITANCE

def attenuator(codes, bend=BEND, cin0=CIN0, cin31=CIN31):
    hung = (31 - np.asarray(codes, dtype=float)) / 31
    return cin31 + (cin0 - cin31) * hung * (1 + bend) / (1 + bend * hung)


def loads(codes=(0, 8, 16, 24, 31), conductance=2e-5):
    codes = np.array(codes)
    capacitance = attenuator(codes)
    return codes, capacitance, conductance + 2j * np.pi * CIN_HZ * capacitance


def test_input_capacitance_known_answer():
    codes, capacitance, admittance = loads()
    found_codes, found = input_capacitance(codes, CIN_HZ, admittance)
    assert found_codes.tolist() == [0, 8, 16, 24, 31]
    assert found == pytest.approx(capacitance, rel=1e-12)
    assert found[0] == pytest.approx(CIN0, rel=1e-12)
    assert found[-1] == pytest.approx(CIN31, rel=1e-12)


def test_input_capacitance_in_code_order():
    codes, capacitance, admittance = loads()
    found_codes, found = input_capacitance(codes[::-1], CIN_HZ, admittance[::-1])
    assert found_codes.tolist() == codes.tolist()
    assert found == pytest.approx(capacitance, rel=1e-12)


def test_input_capacitance_ignores_conductance():
    codes, capacitance, admittance = loads(conductance=0.02)
    assert input_capacitance(codes, CIN_HZ, admittance)[1] == pytest.approx(capacitance, rel=1e-12)


@pytest.mark.parametrize("change, phrase", [
    (lambda codes, admittance: (codes, CIN_HZ, admittance.conj()), "at code 0 is not capacitive"),
    (lambda codes, admittance: (codes, CIN_HZ, admittance.real), "at code 0 is not capacitive"),
    (lambda codes, admittance: (codes, 0.0, admittance), "not positive"),
    (lambda codes, admittance: (codes, np.nan, admittance), "not positive and finite"),
    (lambda codes, admittance: (codes[:-1], CIN_HZ, admittance), "4 codes but 5 admittances"),
    (lambda codes, admittance: (np.where(codes == 8, 0, codes), CIN_HZ, admittance), "more than once"),
    (lambda codes, admittance: (np.where(codes == 31, 32, codes), CIN_HZ, admittance), "from 0 to 31"),
    (lambda codes, admittance: (codes + 0.5, CIN_HZ, admittance), "not a whole number"),
    (lambda codes, admittance: (codes, CIN_HZ, np.where(codes == 16, np.nan, admittance)), "holds NaN"),
    (lambda codes, admittance: (codes, CIN_HZ, ["1e-5+3.8e-3j"] * 4 + ["garbled"]), "not an array"),
])
def test_input_capacitance_bad_input(change, phrase):
    codes, _, admittance = loads()
    with pytest.raises(MeasurementError, match=phrase):
        input_capacitance(*change(codes, admittance))


# ATTENUATOR LAW

@pytest.mark.parametrize("bend", [BEND, 2 * BEND, -0.3, 0.0])
def test_attenuator_law_known_answer(bend):
    codes = np.array([0, 8, 16, 24, 31])
    cin0, cin31, found = attenuator_law(codes, attenuator(codes, bend))
    assert (cin0, cin31) == pytest.approx((CIN0, CIN31), rel=1e-12)
    assert found == pytest.approx(bend, abs=1e-9)


def test_attenuator_law_any_order():
    codes = np.array([31, 16, 0, 24, 8])
    assert attenuator_law(codes, attenuator(codes)) == pytest.approx((CIN0, CIN31, BEND), rel=1e-9)


def test_attenuator_law_one_middle_code():
    assert attenuator_law([0, 16, 31], attenuator([0, 16, 31]))[2] == pytest.approx(BEND, rel=1e-9)


def test_attenuator_law_least_squares():
    # Equal and opposite errors at codes 8 and 24 leave the bend near its own value.
    codes = np.array([0, 8, 16, 24, 31])
    capacitance = attenuator(codes) + np.array([0.0, 5e-15, 0.0, -5e-15, 0.0])
    assert attenuator_law(codes, capacitance)[2] == pytest.approx(BEND, abs=0.02)


@pytest.mark.parametrize("codes, values, phrase", [
    ([0, 16, 31], [CIN31, 1.5e-12, CIN0], "no more than code 31"),
    ([31, 16, 0], [CIN0, 1.5e-12, CIN31], "no more than code 31"),
    ([0, 16, 31], [CIN0, 1.5e-12, CIN0], "no more than code 31"),
    ([0, 16], [CIN0, CIN31], "code 31 appears 0 times"),
    ([0, 0, 16, 31], [CIN0, CIN0, 1.5e-12, CIN31], "code 0 appears 2 times"),
    ([0, 16, 31], [CIN0, 1.5e-12, -CIN31], "code 31 is not positive"),
    ([0, 31], [CIN0, CIN31], "no code between 0 and 31"),
    ([0, 16, 31], [CIN0, CIN0, CIN31], "bend is unbounded"),
    ([0, 16, 31], [CIN0, 0.9 * CIN31, CIN31], "bend of .* needs more than -1"),
    ([0, 16, 31], [CIN0, 1.5e-12], "3 codes but 2 capacitances"),
    ([0, 16, 31], [np.nan, 1.5e-12, CIN31], "capacitance holds NaN"),
])
def test_attenuator_law_bad_input(codes, values, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        attenuator_law(codes, values)


# WORST DIFFERENCE

def test_worst_difference_keeps_code_and_sign():
    codes = [0, 8, 16]
    assert worst_difference(codes, [1.0, 2.0, 3.0], [1.0, 2.3, 2.9]) == pytest.approx((8, -0.3))
    assert worst_difference(codes, [1.0, 2.0, 3.0], [1.0, 2.1, 2.6]) == pytest.approx((16, 0.4))
    assert worst_difference(codes[::-1], [3.0, 2.0, 1.0], [2.6, 2.1, 1.0]) == pytest.approx((16, 0.4))
    assert worst_difference(codes[::-1], [3.0, 2.0, 1.0], [2.9, 2.3, 1.0]) == pytest.approx((8, -0.3))


@pytest.mark.parametrize("codes, measured, reference, phrase", [
    ([0, 31], [1.0], [1.0, 2.0], "2 codes, 1 measured and 2 reference"),
    ([], [], [], "no codes"),
    ([0, 31], [1.0, np.inf], [1.0, 2.0], "measured holds NaN or infinity"),
    ([0, 31], [1.0, 2.0], ["1.0", "2.0"], "reference is not an array of real numbers"),
])
def test_worst_difference_bad_input(codes, measured, reference, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        worst_difference(codes, measured, reference)


# POWER-DOWN

def outputs(drop_p=0.0, drop_n=0.0, samples=50):
    vdd = np.full(samples, 1.2)
    return vdd, vdd - drop_p, vdd - drop_n


def test_pd_drop_known_answer():
    vdd, outp, outn = outputs(1e-3, 2e-3)
    assert pd_drop(vdd, outp, outn) == pytest.approx(2e-3, rel=1e-9)
    assert pd_drop(vdd, outn, outp) == pytest.approx(2e-3, rel=1e-9)


def test_pd_drop_either_side_of_vdd():
    vdd, outp, outn = outputs(1e-3, -3e-3)
    assert pd_drop(vdd, outp, outn) == pytest.approx(-3e-3, rel=1e-9)
    assert pd_drop(vdd, outn, outp) == pytest.approx(-3e-3, rel=1e-9)


def test_pd_drop_worst_sample():
    vdd, outp, outn = outputs()
    outn[17] -= 4e-3
    assert pd_drop(vdd, outp, outn) == pytest.approx(4e-3, rel=1e-9)


@pytest.mark.parametrize("change, phrase", [
    (lambda vdd, outp, outn: (vdd, outp - 0.006, outn), "comes to 6 mV"),
    (lambda vdd, outp, outn: (vdd, outp, outn + 0.006), "comes to -6 mV"),
    (lambda vdd, outp, outn: (vdd, outp - 0.6, outn - 0.6), "comes to 600 mV"),
    (lambda vdd, outp, outn: (vdd, outp[:-1], outn), "hold 50, 49 and 50 values"),
    (lambda vdd, outp, outn: (vdd[:0], outp[:0], outn[:0]), "empty"),
    (lambda vdd, outp, outn: (vdd, np.where(np.arange(50) == 9, np.nan, outp), outn), "outp holds NaN"),
    (lambda vdd, outp, outn: (vdd, outp, outn.astype(str)), "outn is not an array of real numbers"),
])
def test_pd_drop_bad_input(change, phrase):
    with pytest.raises(MeasurementError, match=phrase):
        pd_drop(*change(*outputs()))
