"""Trim weights, common-mode sensitivity and gain at threshold of comparators 1, 16 and 31."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pfdmeas import cmpbench  # noqa: E402
from pfdmeas.trim import MAGNITUDE_BITS, trip_points  # noqa: E402
from pfdmeas.wrdata import MeasurementError  # noqa: E402

LSB = cmpbench.LSB
NOMINAL_STEP = LSB / 7.3
GAP = 10e-3

# The search for the untrimmed trip point spans four sigma of the offset budget and resolves
# 0.1 mV. Each trimmed trip point is then sought about its prediction to 2 % of its shift: within
# half the shift for the first bit, and within a sixth of it once the bit below has set the scale.
WINDOW = 3 * LSB
STEPS = 10
RESOLUTION = 0.02


def trimmed(bank, zero_trips, codes, predicted, spread):
    """Trip points at codes about their predicted shifts."""
    shift = np.abs(predicted - zero_trips)
    half = spread * shift + 0.2e-3
    steps = int(np.ceil(np.log2(np.max(2 * half / (RESOLUTION * shift)))))
    return trip_points(bank, codes, predicted - half, predicted + half, steps)


def main():
    folder = Path(cmpbench.environment("SIGNOFF_DIR"))
    vdd = float(cmpbench.environment("SIGNOFF_VDD"))
    ks = cmpbench.COMPARATORS
    count = len(ks)
    ideal = np.array([cmpbench.ideal_threshold(k) for k in ks])
    zero = [0] * count

    with cmpbench.open_session(folder, cmpbench.environment("SIGNOFF_HEADER"),
                               cmpbench.environment("SIGNOFF_NETLIST"),
                               "trim: comparators 1, 16 and 31, each from its own source") as pipe:
        bank = cmpbench.comparators(pipe, vdd)
        base = trip_points(bank, zero, ideal - WINDOW, ideal + WINDOW, STEPS)

        # BIT WEIGHTS
        # Each bit alone, on both signs, then the full code.
        weights = {}
        full = {}
        for sign in (1, -1):
            previous, previous_code = base, 0
            for bit in range(MAGNITUDE_BITS):
                code = sign * (1 << bit)
                if previous_code:
                    predicted, spread = base + (previous - base) * code / previous_code, 1 / 6
                else:
                    predicted, spread = base + code * NOMINAL_STEP, 1 / 2
                trips = trimmed(bank, base, [code] * count, predicted, spread)
                weights[(sign, bit)] = (trips - base) / code
                previous, previous_code = trips, code
            code = sign * (2**MAGNITUDE_BITS - 1)
            predicted = base + (previous - base) * code / previous_code
            full[sign] = trimmed(bank, base, [code] * count, predicted, 1 / 6) - base

        # GAIN AT THRESHOLD
        gain = cmpbench.gains(pipe, bank, ks, base, zero, LSB / 8)

        # COMMON-MODE GAP
        # The references' common mode moves while the inputs stay at 0.65 V.
        shifts = []
        for gap in (GAP, -GAP):
            pipe.command([f"alter vmid dc = {0.65 + gap:.6g}"])
            shifts.append(trip_points(bank, zero, base - LSB / 8, base + LSB / 8, 7) - base)
        pipe.command(["alter vmid dc = 0.65"])

        # OWN KICK
        # The trip point from a stiff source against the share of the driver's output, which
        # carries each comparator's own kick and recovery.
        pipe.command([f"alter rl{side}{k} {0.001 * cmpbench.SOURCE_OHM:g}" for k in ks for side in "pn"])
        stiff = trip_points(bank, zero, base - LSB / 8, base + LSB / 8, 7)
        pipe.command([f"alter rl{side}{k} {cmpbench.SOURCE_OHM:g}" for k in ks for side in "pn"])

    with open(folder / "trim_weights.csv", "w", encoding="utf-8") as table:
        table.write("comparator,sign,bit,step_mv\n")
        for (sign, bit), values in sorted(weights.items()):
            for k, value in zip(ks, values):
                table.write(f"{k},{sign},{bit},{1000 * value:.4f}\n")

    steps = np.array(list(weights.values()))
    ranges = np.minimum(full[1], -full[-1])
    figures = {
        "trim_step_min_lsb": float(np.min(steps)) / LSB,
        "trim_step_max_lsb": float(np.max(steps)) / LSB,
        "trim_range_lsb": float(np.min(ranges)) / LSB,
        "cm_shift_lsb": float(np.max(np.abs(shifts))) / LSB,
        "gain_ratio": float(max(np.max(gain / gain[1]), np.max(gain[1] / gain))),
        "kick_lsb": float(np.max(np.abs(base - stiff))) / LSB,
    }
    for k, trip, threshold in zip(ks, base, ideal):
        figures[f"offset{k}_lsb"] = float((trip - threshold) / LSB)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
