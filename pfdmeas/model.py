"""Parameters of the Verilog-A model fitted to simulations of the transistors."""

import math

import numpy as np

from .wrdata import MeasurementError

CODES = 32
POLE_POINTS_MIN = 4  # three unknowns, fitted on real and imaginary parts
POLE_ITERATIONS = 200
POLE_TOLERANCE = 1e-12  # relative change of the parameters at convergence
POLE_REACH = 100.0  # poles beyond this multiple of the top frequency are not seen by the sweep
POLE_ERROR_MAX = 0.5  # rms error of the fit relative to the response
CUBIC_POINTS_MIN = 16
CUBIC_PEAK_MIN = 0.05  # V peak, a smaller sweep leaves the driver's cubic under the simulator's tolerance
CUBIC_SYMMETRY_MIN = 0.5  # the shorter side of the sweep against the longer
PD_DROP_MAX = 5e-3  # V, either output from vdd while powered down


def _finite(name, values):
    values = np.asarray(values)
    if values.ndim != 1:
        raise MeasurementError(f"{name} is not a one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return values


def _real(name, values):
    values = np.asarray(values)
    if np.iscomplexobj(values) or values.dtype.kind not in "iuf":
        raise MeasurementError(f"{name} is not an array of real numbers")
    return _finite(name, values.astype(float))


# GAINS

def gains(codes, gain_values):
    codes = _real("codes", codes)
    gain_values = _real("gains", gain_values)
    if len(codes) != len(gain_values):
        raise MeasurementError(f"{len(codes)} codes but {len(gain_values)} gains")
    if len(codes) != CODES:
        raise MeasurementError(f"{len(codes)} codes, expected {CODES}")
    if np.any(codes != np.round(codes)):
        raise MeasurementError("a code is not a whole number")
    missing = sorted(set(range(CODES)) - set(codes.astype(int).tolist()))
    if missing:
        raise MeasurementError(f"codes {missing} are missing (codes run from 0 to {CODES - 1}, once each)")
    if np.any(gain_values <= 0.0):
        code = int(codes[np.argmax(gain_values <= 0.0)])
        raise MeasurementError(f"gain of code {code} is not positive")
    return gain_values[np.argsort(codes)]


# POLES

def _two_poles(frequency, gain, f1, f2):
    return gain / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def _pole_start(frequency, response, weight):
    # Levy's linearisation, gain = H (1 + j u a1 - u^2 a2) with u = f / fmax, is linear in
    # gain, a1 and a2. The frequency is scaled so that the three columns are of one size.
    top = frequency[-1]
    unit = frequency / top
    columns = np.column_stack([np.ones_like(response), -1j * unit * response, unit**2 * response])
    matrix = np.vstack([(columns.real.T * weight).T, (columns.imag.T * weight).T])
    target = np.concatenate([response.real * weight, response.imag * weight])
    (gain, a1, a2), *_ = np.linalg.lstsq(matrix, target, rcond=None)

    # Complex or right-half-plane roots start from a split pair about their magnitude.
    roots = np.roots([a2, a1, 1.0]) if a2 != 0.0 else np.array([-1.0 / a1 if a1 else -1.0])
    if len(roots) == 2 and np.all(np.isreal(roots)) and np.all(roots.real < 0.0) \
            and roots[0].real != roots[1].real:
        f1, f2 = sorted(-roots.real * top)
    else:
        natural = top / math.sqrt(abs(a2)) if a2 != 0.0 else top
        f1, f2 = 0.7 * natural, 1.4 * natural
    return np.array([gain, f1, f2])


def poles(frequency, response):
    frequency = _real("frequency", frequency)
    try:
        response = _finite("response", np.asarray(response, dtype=complex))
    except (TypeError, ValueError):
        raise MeasurementError("response is not an array of numbers") from None
    if len(frequency) != len(response):
        raise MeasurementError(f"{len(frequency)} frequencies but {len(response)} responses")
    if len(frequency) < POLE_POINTS_MIN:
        raise MeasurementError(f"{len(frequency)} points, at least {POLE_POINTS_MIN} needed")
    if frequency[0] <= 0.0:
        raise MeasurementError("frequency is not positive")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("frequency does not increase on every point")
    if np.any(response == 0.0):
        raise MeasurementError("response is exactly zero at some frequency")

    # LOG-FREQUENCY WEIGHTS
    # Each point stands for its share of the sweep in log frequency, and the error is taken
    # relative to the response, so every decade counts alike at any sweep spacing.
    logf = np.log(frequency)
    share = np.gradient(logf)
    weight = np.sqrt(share / share.sum()) / np.abs(response)

    # LEVENBERG-MARQUARDT
    parameters = _pole_start(frequency, response, weight)
    scale = np.abs(parameters)
    if not np.all(np.isfinite(parameters)) or np.any(scale == 0.0):
        raise MeasurementError("the pole fit found no starting point")

    def residual(values):
        error = (_two_poles(frequency, *values) - response) * weight
        return np.concatenate([error.real, error.imag])

    def jacobian(values):
        gain, f1, f2 = values
        model = _two_poles(frequency, gain, f1, f2)
        columns = [model / gain,
                   model * (1j * frequency / f1**2) / (1 + 1j * frequency / f1),
                   model * (1j * frequency / f2**2) / (1 + 1j * frequency / f2)]
        columns = np.column_stack([column * weight * size for column, size in zip(columns, scale)])
        return np.vstack([columns.real, columns.imag])

    damping = 1e-3
    cost = float(np.sum(residual(parameters) ** 2))
    converged = False
    for _ in range(POLE_ITERATIONS):
        matrix = jacobian(parameters)
        normal = matrix.T @ matrix
        gradient = matrix.T @ residual(parameters)
        damped = normal + damping * np.diag(np.diag(normal))
        step = np.linalg.lstsq(damped, -gradient, rcond=None)[0] * scale
        trial = parameters + step
        trial_cost = math.inf
        if np.all(np.isfinite(trial)) and np.all(trial[1:] > 0.0):
            trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost <= cost:
            parameters, cost = trial, trial_cost
            damping = max(damping / 10, 1e-12)
            converged = bool(np.all(np.abs(step) <= POLE_TOLERANCE * np.abs(parameters)))
        else:
            # No step lowers the cost, which is a minimum only where the residual is
            # orthogonal to every column of the Jacobian.
            damping *= 10
            if damping > 1e12:
                size = np.linalg.norm(matrix, axis=0) * math.sqrt(cost)
                converged = bool(np.all(np.abs(gradient) <= 1e-6 * size))
                if not converged:
                    raise MeasurementError("the pole fit stalled away from a minimum")
        if converged:
            break
    if not converged:
        raise MeasurementError(f"the pole fit did not converge in {POLE_ITERATIONS} iterations")

    gain, f1, f2 = (float(value) for value in parameters)
    if not all(math.isfinite(value) for value in (gain, f1, f2)):
        raise MeasurementError("the pole fit diverged")
    if f1 <= 0.0 or f2 <= 0.0:
        raise MeasurementError(f"the pole fit gave a non-positive pole ({f1:.4g} Hz, {f2:.4g} Hz)")
    f1, f2 = sorted((f1, f2))
    if f2 > POLE_REACH * frequency[-1]:
        raise MeasurementError(
            f"the pole fit put a pole at {f2:.4g} Hz, beyond {POLE_REACH:g} times the top of the sweep")
    if math.sqrt(cost) > POLE_ERROR_MAX:
        raise MeasurementError(
            f"two real poles miss the response by {math.sqrt(cost):.3g} rms, relative")
    return f1, f2, gain


# CUBIC

def cubic(x, y):
    x = _real("x", x)
    y = _real("y", y)
    if len(x) != len(y):
        raise MeasurementError(f"{len(x)} values of x but {len(y)} of y")
    if len(x) < CUBIC_POINTS_MIN:
        raise MeasurementError(f"{len(x)} points, at least {CUBIC_POINTS_MIN} needed")

    # SPAN
    low, high = float(-np.min(x)), float(np.max(x))
    peak = max(low, high)
    if peak < CUBIC_PEAK_MIN:
        raise MeasurementError(
            f"x reaches {peak * 1e3:.3g} mV, at least {CUBIC_PEAK_MIN * 1e3:.3g} mV needed to see the cubic")
    if min(low, high) < CUBIC_SYMMETRY_MIN * peak:
        raise MeasurementError(
            f"x runs from {-low:.4g} V to {high:.4g} V, too lopsided to part the cubic from the even terms")

    # FIT
    # The offset and the square are fitted alongside and dropped, so that an even term of the
    # record does not leak into c3.
    unit = x / peak
    matrix = np.column_stack([unit, unit**3, np.ones_like(unit), unit**2])
    (first, third, _, _), _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
    if rank < 4:
        raise MeasurementError("x takes too few distinct values to fit a cubic")
    gain = first / peak
    if gain == 0.0:
        raise MeasurementError("y does not follow x, the linear gain is zero")
    c3 = -third / peak**3 / gain
    return float(gain), float(c3)


def hd3_of_cubic(amplitude, c3):
    # sin^3 = (3 sin - sin 3t) / 4
    amplitude, c3 = float(amplitude), float(c3)
    if not (math.isfinite(amplitude) and math.isfinite(c3)):
        raise MeasurementError("amplitude and c3 must be finite")
    if amplitude <= 0.0:
        raise MeasurementError("amplitude is not positive")
    if c3 == 0.0:
        raise MeasurementError("c3 is exactly zero, the third harmonic in dBc is undefined")
    fundamental = abs(1.0 - 0.75 * c3 * amplitude**2)
    if fundamental == 0.0:
        raise MeasurementError("the fundamental cancels at this amplitude")
    return 20.0 * math.log10(abs(0.25 * c3 * amplitude**2) / fundamental)


# INPUT CAPACITANCE

def input_capacitance(codes, frequency, admittance):
    codes = _real("codes", codes)
    try:
        admittance = _finite("admittance", np.asarray(admittance, dtype=complex))
    except (TypeError, ValueError):
        raise MeasurementError("admittance is not an array of numbers") from None
    frequency = float(frequency)
    if not math.isfinite(frequency) or frequency <= 0.0:
        raise MeasurementError(f"frequency {frequency:g} Hz is not positive and finite")
    if len(codes) != len(admittance):
        raise MeasurementError(f"{len(codes)} codes but {len(admittance)} admittances")
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > CODES - 1)):
        raise MeasurementError(f"a code is not a whole number from 0 to {CODES - 1}")
    if len(set(codes.tolist())) != len(codes):
        raise MeasurementError("a code appears more than once")

    capacitance = admittance.imag / (2 * math.pi * frequency)
    if np.any(capacitance <= 0.0):
        code = int(codes[np.argmax(capacitance <= 0.0)])
        raise MeasurementError(f"the input at code {code} is not capacitive")
    order = np.argsort(codes)
    return codes[order].astype(int), capacitance[order]


def attenuator_law(codes, capacitance):
    codes = _real("codes", codes)
    capacitance = _real("capacitance", capacitance)
    if len(codes) != len(capacitance):
        raise MeasurementError(f"{len(codes)} codes but {len(capacitance)} capacitances")

    # ENDS
    # Code 0 hangs all 31 attenuator units on the gates and code 31 none, so the order of the
    # two ends is a check on the code pins as much as on the measurement.
    ends = []
    for code in (0, CODES - 1):
        found = np.flatnonzero(codes == code)
        if len(found) != 1:
            raise MeasurementError(f"code {code} appears {len(found)} times, expected once")
        ends.append(float(capacitance[found[0]]))
    cin0, cin31 = ends
    if cin31 <= 0.0:
        raise MeasurementError(f"capacitance at code {CODES - 1} is not positive")
    if cin0 <= cin31:
        raise MeasurementError(
            f"code 0 loads the input with {cin0 * 1e15:.4g} fF, no more than code {CODES - 1} "
            f"({cin31 * 1e15:.4g} fF)")

    # BEND
    # The units sit behind the coupling MIM, so the share of the span at a middle code follows
    # hung (1 + bend) / (1 + bend hung), with hung the fraction of the 31 units on the gates.
    # Cleared of its denominator the law is linear in bend, which is fitted by least squares.
    middle = (codes > 0) & (codes < CODES - 1)
    if not np.any(middle):
        raise MeasurementError(f"no code between 0 and {CODES - 1} to fit the bend of the law")
    hung = (CODES - 1 - codes[middle]) / (CODES - 1)
    share = (capacitance[middle] - cin31) / (cin0 - cin31)
    offset = share - hung
    slope = hung * (share - 1)
    if not np.any(slope):
        raise MeasurementError("every middle code sits at the capacitance of code 0, the bend is unbounded")
    bend = float(-np.dot(offset, slope) / np.dot(slope, slope))
    if bend <= -1.0:
        raise MeasurementError(f"the middle codes call for a bend of {bend:.4g}, the law needs more than -1")
    return cin0, cin31, bend


def worst_difference(codes, measured, reference):
    codes = _real("codes", codes)
    measured = _real("measured", measured)
    reference = _real("reference", reference)
    if not len(codes) == len(measured) == len(reference):
        raise MeasurementError(
            f"{len(codes)} codes, {len(measured)} measured and {len(reference)} reference values")
    if len(codes) == 0:
        raise MeasurementError("no codes to compare")
    difference = measured - reference
    worst = int(np.argmax(np.abs(difference)))
    return int(codes[worst]), float(difference[worst])


# POWER-DOWN

def pd_drop(vdd, outp, outn):
    vdd, outp, outn = (_real(name, values) for name, values in (("vdd", vdd), ("outp", outp), ("outn", outn)))
    if not len(vdd) == len(outp) == len(outn):
        raise MeasurementError(f"vdd, outp and outn hold {len(vdd)}, {len(outp)} and {len(outn)} values")
    if len(vdd) == 0:
        raise MeasurementError("the record is empty")
    drop = np.concatenate([vdd - outp, vdd - outn])
    worst = float(drop[np.argmax(np.abs(drop))])
    if abs(worst) > PD_DROP_MAX:
        raise MeasurementError(
            f"vdd less an output comes to {worst * 1e3:.4g} mV while powered down, "
            f"beyond {PD_DROP_MAX * 1e3:g} mV either way")
    return worst
