"""Decision time of comparators 1, 16 and 31 about their own trip points, and the late opposite step."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pfdmeas import cmpbench  # noqa: E402
from pfdmeas.trim import trip_points  # noqa: E402
from pfdmeas.wrdata import MeasurementError  # noqa: E402

LSB = cmpbench.LSB
OVERDRIVES = [LSB / 64, LSB / 4, LSB]

# A comparator remembers its last level by a fraction of an LSB, more than the smallest overdrive,
# so each overdrive is taken from the trip point found after a decision the other way, with the
# same two strobes. The single-strobe trip point centres those searches, and every search resolves
# LSB/256.
WINDOW = 2 * LSB
STEPS = 10
HISTORY_WINDOW = LSB / 2
HISTORY_STEPS = 8


def main():
    folder = Path(cmpbench.environment("SIGNOFF_DIR"))
    vdd = float(cmpbench.environment("SIGNOFF_VDD"))
    ks = cmpbench.COMPARATORS
    ideal = np.array([cmpbench.ideal_threshold(k) for k in ks])

    with cmpbench.open_session(folder, cmpbench.environment("SIGNOFF_HEADER"),
                               cmpbench.environment("SIGNOFF_NETLIST"),
                               "decide: comparators 1, 16 and 31 about their trip points") as pipe:
        bank = cmpbench.comparators(pipe, vdd)
        single = trip_points(bank, [0] * len(ks), ideal - WINDOW, ideal + WINDOW, STEPS)
        for k, trip, threshold in zip(ks, single, ideal):
            print(f"offset{k}_lsb = {(trip - threshold) / LSB:.4f}")

        # TRIP POINTS AFTER EACH DECISION
        second = cmpbench.STROBE + cmpbench.PERIOD
        paired = cmpbench.comparators(pipe, vdd, tran=f"tran 2p {second + 0.65e-9:.6g} 0 10p")
        trips = {}
        for sign in (1, -1):
            pipe.command(cmpbench.step_lines(ks, cmpbench.history(ks, -sign * LSB)))
            trips[sign] = trip_points(paired, [0] * len(ks), single - HISTORY_WINDOW,
                                      single + HISTORY_WINDOW, HISTORY_STEPS)
        hysteresis = (trips[1] - trips[-1]) / LSB

        # DECISIONS
        worst, wrong, flips = 0.0, 0, 0
        with open(folder / "decisions.csv", "w", encoding="utf-8") as table:
            table.write("overdrive_lsb,sign," + ",".join(f"delay{k}_ps" for k in ks) + "\n")
            for overdrive in OVERDRIVES:
                late = overdrive == LSB / 4
                for sign in (1, -1):
                    delays, right, flipped = cmpbench.decisions(pipe, bank, ks, trips[sign], sign,
                                                                 overdrive, late, folder)
                    worst = max(worst, float(np.max(delays)))
                    wrong += int(np.sum(~right))
                    flips += int(np.sum(flipped))
                    table.write(f"{overdrive / LSB:.6g},{sign}," + ",".join(f"{1e12 * d:.2f}" for d in delays)
                                + "\n")

    print(f"hysteresis_lsb = {float(np.max(np.abs(hysteresis))):.4f}")
    print(f"decide_ps = {1e12 * worst:.2f}")
    print(f"flip = {flips}")
    print(f"wrong = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"decide: {error}", file=sys.stderr)
        sys.exit(1)
