"""Comparators 1, 16 and 31 of the flash alone, each from its own share of the driver's output."""

from pathlib import Path

import numpy as np

from .bench import environment, indexed, spiceinit  # noqa: F401 (environment serves the benches)
from .trim import NgspiceComparators, Pipe
from .wrdata import MeasurementError, read_columns

COMPARATORS = (1, 16, 31)
BIAS = ["vbf", "vbr", "vbt"]
LSB = 0.5 / 32
COMMON_MODE = 0.65
SEGMENT = LSB / 2

# Each comparator's share of the driver's output: 31 x 300 ohm, and a 31st of its output node.
SOURCE_OHM = 9.3e3
SOURCE_FF = 10.0

# The clock pin rises at 0.2 ns and q is read 1.0 ns later, as the clock falls; a
# decision near the threshold takes about 0.65 ns at ss_cold.
STROBE = 0.2e-9
TRAN = "tran 2p 1.2n 0 10p"


def trims(k):
    return [f"t{k}_{bit}" for bit in range(5, -1, -1)]


def ideal_threshold(k):
    return (k - 16) * LSB


def deck(title, header, netlist, comparators=COMPARATORS):
    """Bias cell, an ideal 32-segment reference divider and the comparators. A PWL source in
    series with every level source adds steps to the level, and stays at zero unless altered."""
    lines = [title, f".include {header}", f".include {netlist}", ".option noinit",
             "vsup vdd 0 dc {vdd}", "iirefl vdd irefl dc 100u",
             "vvcmref vcmref_src 0 0.65", "rvcmref vcmref_src vcmref 1k",
             "vpd pd_src 0 0", "rpd pd_src pd 1k",
             f"vclk clk_src 0 pulse(0 {{vdd}} {STROBE:.4g} 30p 30p 970p 2n)", "rclk clk_src clk 50",
             " ".join(["xbias irefl vcmref pd", *BIAS, "vbl vdd 0 pfc_bias"])]

    # REFERENCES
    # Ideal divider from the midpoint, 100 ohm a segment and 1 pF on every tap in use as on
    # the ladder. vmid moves the references' common mode.
    lines += ["vmid mid 0 dc 0.65", "emidp top 0 mid 0 1", "emidn bot 0 mid 0 1",
              f"vtop tap32 top {16 * SEGMENT:.9g}", f"vbot bot tap0 {16 * SEGMENT:.9g}"]
    for t in range(32):
        lines.append(f"rtap{t} tap{t} tap{t + 1} 100")
    used = sorted({k for k in comparators} | {32 - k for k in comparators})
    for t in used:
        lines.append(f"ctap{t} tap{t} 0 1p")

    # COMPARATORS
    for k in comparators:
        for side in ("p", "n"):
            lines += [f"vl{side}{k} l{side}{k} 0 dc {COMMON_MODE}",
                      f"vs{side}{k} s{side}{k} l{side}{k} pwl(0 0 1 0)",
                      f"rl{side}{k} s{side}{k} in{side}{k} {SOURCE_OHM:g}",
                      f"cl{side}{k} in{side}{k} 0 {SOURCE_FF:g}f"]
        for pin in trims(k):
            lines += [f"v{pin} {pin}_src 0 dc 0", f"r{pin} {pin}_src {pin} 1k"]
        lines.append(" ".join([f"xc{k} inp{k} inn{k} tap{k} tap{32 - k} clk", *BIAS, *trims(k),
                               f"q{k} vdd 0 pfc_comparator"]))
        lines.append(f"cq{k} q{k} 0 5f")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def comparators(pipe, vdd, common_mode=COMMON_MODE, ks=COMPARATORS, tran=TRAN):
    return NgspiceComparators(
        pipe, levels=[(f"vlp{k}", f"vln{k}") for k in ks],
        trims=[[f"v{pin}" for pin in trims(k)] for k in ks],
        outputs=[f"q{k}" for k in ks], tran=tran, vdd=vdd, common_mode=common_mode)


def step_lines(ks, waveforms):
    """Alter lines that give each comparator's series sources a differential waveform, a list of
    (time, volts) pairs, split half to each side."""
    lines = []
    for k, points in zip(ks, waveforms):
        for side, sign in (("p", 0.5), ("n", -0.5)):
            values = " ".join(f"{time:.6g} {sign * volts:.9g}" for time, volts in points)
            lines.append(f"alter @vs{side}{k}[pwl] = [ {values} ]")
    return lines


def read_values(lines, tag):
    """Values echoed as '@@TAG index value'."""
    return indexed(lines, tag)


def latch_inputs(pipe, bank, ks, levels, codes):
    """Differential voltage at each latch's input (the preamplifier's outputs) when the latch's
    clock rises past half the supply."""
    lines = bank.alter_lines(levels, codes) + [bank.tran]
    half = bank.vdd / 2
    for index, k in enumerate(ks):
        lines += [f"meas tran at{index} when v(xc{k}.clkl)={half:.6g} rise=1",
                  f"meas tran ap{index} find v(xc{k}.ap) at=at{index}",
                  f"meas tran an{index} find v(xc{k}.an) at=at{index}",
                  f"let vlatch = ap{index} - an{index}",
                  f"echo @@latch {index} $&vlatch"]
    lines.append("destroy all")
    values = read_values(pipe.command(lines), "latch")
    if sorted(values) != list(range(len(ks))):
        raise MeasurementError("a latch input was not measured")
    return np.array([values[i] for i in range(len(ks))])


def gains(pipe, bank, ks, trips, codes, delta):
    """Magnitude of the gain from the input difference to the latch's input at each trip point,
    from two levels delta either side."""
    below = latch_inputs(pipe, bank, ks, np.asarray(trips) - delta, codes)
    above = latch_inputs(pipe, bank, ks, np.asarray(trips) + delta, codes)
    return np.abs(above - below) / (2 * delta)


def open_session(folder, header, netlist, title, ks=COMPARATORS):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit(header), encoding="utf-8")
    path = folder / "comparators.sp"
    path.write_text(deck(title, header, netlist, ks), encoding="utf-8")
    return Pipe(path, log=folder / "comparators.log")


# DECISION TIMES

FULL_SCALE = 0.25
LATE = 1.05e-9
PERIOD = 2e-9


def crossing(time, values, level, start):
    """First time after start at which values cross level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    after = np.nonzero(time >= start)[0]
    if len(after) < 2:
        raise MeasurementError(f"no samples after {start:.4g} s")
    side = values[after] > level
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if not len(changes):
        raise MeasurementError(f"no crossing of {level:.4g} V after {start:.4g} s")
    i = after[changes[0]]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def value_at(time, values, moment):
    return float(np.interp(moment, np.asarray(time, dtype=float), np.asarray(values, dtype=float)))


def history(ks, previous):
    """Series-source waveforms that hold every level previous (V) away from its DC value for the
    first strobe and return it at the start of the second cycle's tracking."""
    first = STROBE + PERIOD / 2
    return [[(0.0, previous), (first, previous), (first + 30e-12, 0.0)]] * len(ks)


def decision_waveforms(trips, sign, overdrive, late):
    """Differential steps about each trip point: the first strobe decides the other way, the second
    decides at sign x overdrive, and a late step may then move to the opposite full scale."""
    first = STROBE + PERIOD / 2
    second = STROBE + PERIOD
    waveforms = []
    for trip in trips:
        points = [(0.0, -sign * LSB), (first, -sign * LSB), (first + 30e-12, sign * overdrive)]
        if late:
            points += [(second + LATE, sign * overdrive),
                       (second + LATE + 30e-12, -sign * FULL_SCALE - trip)]
        waveforms.append(points)
    return waveforms


def judge_decisions(table, ks, vdd, sign, late):
    """Delay from the second strobe's clock edge to each q's half-supply crossing, whether q ended on
    the side of sign, and whether the late step then changed it."""
    time = table["time"]
    half = vdd / 2
    strobe = crossing(time, table["v(clk)"], half, STROBE + PERIOD - PERIOD / 4)
    delays, right, flipped = [], [], []
    for k in ks:
        q = table[f"v(q{k})"]
        held = value_at(time, q, strobe + LATE - 0.1e-9)
        delays.append(crossing(time, q, half, strobe) - strobe)
        right.append((held > half) == (sign > 0))
        if late:
            flipped.append((value_at(time, q, strobe + PERIOD - 50e-12) > half) != (held > half))
        else:
            flipped.append(False)
    return np.array(delays), np.array(right), np.array(flipped)


def decisions(pipe, bank, ks, trips, sign, overdrive, late, folder):
    """One transient of two strobes for all comparators; see decision_waveforms. The trip points
    are those found after a decision the other way."""
    end = STROBE + PERIOD + (PERIOD - 30e-12 if late else 0.7e-9)
    path = Path(folder) / "decisions.txt"
    lines = bank.alter_lines(trips, [0] * len(ks))
    lines += step_lines(ks, decision_waveforms(trips, sign, overdrive, late))
    lines += ["set wr_singlescale", "set wr_vecnames", f"tran 2p {end:.6g} 0 10p",
              f"wrdata {path} v(clk) " + " ".join(f"v(q{k})" for k in ks), "destroy all"]
    lines += step_lines(ks, [[(0.0, 0.0), (1.0, 0.0)]] * len(ks))
    pipe.command(lines)
    table = read_columns(path, ["time", "v(clk)"] + [f"v(q{k})" for k in ks], min_rows=100)
    return judge_decisions(table, ks, bank.vdd, sign, late)
