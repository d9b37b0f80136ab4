"""Trip points of the flash's comparators and their offset trim search."""

import subprocess
from pathlib import Path

import numpy as np

from .bench import failures, indexed
from .wrdata import MeasurementError

MAGNITUDE_BITS = 5
MAGNITUDE_MAX = 2**MAGNITUDE_BITS - 1
SENTINEL = "@@end"


# NGSPICE SESSION

class Pipe:
    """One ngspice session in pipe mode, so that a sample's mismatch draws hold across runs."""

    def __init__(self, deck, log=None, executable="ngspice"):
        deck = Path(deck)
        if not deck.is_file():
            raise MeasurementError(f"{deck}: no such deck")
        self.log = open(log, "w", encoding="utf-8") if log else None
        try:
            self.process = subprocess.Popen(
                [executable, "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise MeasurementError(f"{executable} is not on the path") from None
        self.command([])

    def command(self, lines):
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {SENTINEL}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasurementError("ngspice ended before answering: " + " / ".join(output[-5:]))
            line = line.rstrip("\n")
            if self.log:
                self.log.write(line + "\n")
            if line.strip() == SENTINEL:
                break
            output.append(line)
        found = failures(output)
        if found:
            raise MeasurementError("ngspice: " + found[0])
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def parse_decisions(lines, count, vdd):
    values = indexed(lines, "q")
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise MeasurementError(f"no decision printed for comparators {missing}")

    # An output still between the rails has not finished deciding, which a noiseless run leaves
    # near the trip point. It is taken by mid-supply and counted.
    decisions = [values[index] > vdd / 2 for index in range(count)]
    undecided = sum(1 for index in range(count) if 0.1 * vdd < values[index] < 0.9 * vdd)
    return decisions, undecided


class NgspiceComparators:
    """Comparators in a deck, each fed by its own pair of level sources and six trim sources.

    A code is signed: its sign sets t5 (positive raises the trip point) and its magnitude t4..t0.
    """

    def __init__(self, pipe, levels, trims, outputs, tran, vdd, common_mode):
        if not (len(levels) == len(trims) == len(outputs)):
            raise MeasurementError("levels, trims and outputs differ in count")
        if any(len(bits) != MAGNITUDE_BITS + 1 for bits in trims):
            raise MeasurementError("each comparator needs a sign and five magnitude sources")
        self.pipe = pipe
        self.levels = levels
        self.trims = trims
        self.outputs = outputs
        self.tran = tran
        self.vdd = vdd
        self.common_mode = common_mode
        self.runs = 0
        self.undecided = 0

    def __len__(self):
        return len(self.levels)

    def alter_lines(self, levels, codes):
        lines = []
        for (positive, negative), level in zip(self.levels, levels):
            lines.append(f"alter {positive} dc = {self.common_mode + level / 2:.9g}")
            lines.append(f"alter {negative} dc = {self.common_mode - level / 2:.9g}")
        for bits, code in zip(self.trims, codes):
            magnitude = abs(int(code))
            if magnitude > MAGNITUDE_MAX:
                raise MeasurementError(f"trim code {code} beyond +-{MAGNITUDE_MAX}")
            states = [code > 0] + [bool(magnitude >> bit & 1) for bit in reversed(range(MAGNITUDE_BITS))]
            for source, state in zip(bits, states):
                lines.append(f"alter {source} dc = {self.vdd if state else 0.0:.9g}")
        return lines

    def decide(self, levels, codes):
        lines = self.alter_lines(levels, codes)
        lines.append(self.tran)
        for index, node in enumerate(self.outputs):
            lines.append(f"let decision = v({node})[length(time) - 1]")
            lines.append(f"echo @@q {index} $&decision")
        lines.append("destroy all")
        self.runs += 1
        decisions, undecided = parse_decisions(self.pipe.command(lines), len(self.outputs), self.vdd)
        self.undecided += undecided
        return decisions


# SEARCHES

def trip_points(comparators, codes, low, high, steps):
    """Bisection of every comparator's trip point at once. A trip point outside its window drives the
    bisection to an end of it, so one that ends in the last step at either end is refused."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    if np.any(low >= high):
        raise MeasurementError("a window's low end is not below its high end")
    if steps < 2:
        raise MeasurementError(f"{steps} bisection steps, at least 2 needed")
    bottom, top = low.copy(), high.copy()

    # BISECTION
    for _ in range(steps):
        middle = (low + high) / 2
        decided = np.array(comparators.decide(middle, codes))
        high = np.where(decided, middle, high)
        low = np.where(decided, low, middle)

    # WINDOW
    outside = np.nonzero((low <= bottom) | (high >= top))[0]
    if len(outside):
        raise MeasurementError(f"trip points of comparators {outside.tolist()} lie outside their windows")
    return (low + high) / 2


def search(comparators, thresholds, window, steps, final_window, final_steps):
    """Trim search: the sign at code 0, then the magnitude bits from the top as a binary search on that
    side, ending on whichever of the last two codes leaves its trip point nearer the threshold."""
    thresholds = np.array(thresholds, dtype=float)
    count = len(thresholds)
    zero = np.zeros(count, dtype=int)
    before = trip_points(comparators, zero, thresholds - window, thresholds + window, steps)

    # SIGN
    # A comparator that decides high at its threshold trips below it and needs its trip point raised.
    start = np.array(comparators.decide(thresholds, zero))
    sign = np.where(start, 1, -1)

    # MAGNITUDE
    magnitude = np.zeros(count, dtype=int)
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | (1 << bit)
        decided = np.array(comparators.decide(thresholds, sign * trial))
        magnitude = np.where(decided == start, trial, magnitude)

    # NEARER OF THE LAST TWO
    last = sign * magnitude
    beyond = sign * np.minimum(magnitude + 1, MAGNITUDE_MAX)
    # A comparator left at full range may still trip far from its threshold, so its window stays wide.
    reach = np.where(magnitude < MAGNITUDE_MAX, final_window, window)
    trip_last = trip_points(comparators, last, thresholds - reach, thresholds + reach, final_steps)
    trip_beyond = trip_points(comparators, beyond, thresholds - reach, thresholds + reach, final_steps)
    nearer = np.abs(trip_beyond - thresholds) < np.abs(trip_last - thresholds)
    codes = np.where(nearer, beyond, last)
    after = np.where(nearer, trip_beyond, trip_last)
    return codes, before, after


def linearity(trips):
    """DNL and INL in LSB of trip points in comparator order, against the line through the end points."""
    trips = np.asarray(trips, dtype=float)
    if len(trips) < 3:
        raise MeasurementError(f"{len(trips)} trip points, at least 3 needed")
    lsb = (trips[-1] - trips[0]) / (len(trips) - 1)
    if not lsb > 0.0:
        raise MeasurementError("the last trip point does not lie above the first")
    line = trips[0] + np.arange(len(trips)) * lsb
    dnl = np.max(np.abs(np.diff(trips) / lsb - 1.0))
    inl = np.max(np.abs(trips - line)) / lsb
    return float(dnl), float(inl)
