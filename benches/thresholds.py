"""Trip points of the flash's 31 comparators before and after the trim search, in one ngspice session."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pfdmeas.bench import batch, environment, nodesets, spiceinit  # noqa: E402
from pfdmeas.trim import NgspiceComparators, Pipe, linearity, search  # noqa: E402
from pfdmeas.wrdata import MeasurementError  # noqa: E402

COMPARATORS = range(1, 32)
BIAS = ["vbf", "vbr", "vbt"]
LSB = 0.5 / 32
COMMON_MODE = 0.65

# Each comparator's share of the driver's output: 31 x 300 ohm, and a 31st of its output node.
SOURCE_OHM = 9.3e3
SOURCE_FF = 10.0

# The trip points before the trim are resolved to 1/4 LSB within 8 LSB of their thresholds, four
# times the offset sigma of the first cut, and the search's last two to 1/16 LSB. Those two trip
# within a step (0.12 to 0.15 LSB at every corner) of the threshold, so their window is a quarter
# of an LSB.
WINDOW = 8 * LSB
STEPS = 6
FINAL_WINDOW = LSB / 4
FINAL_STEPS = 3

# One decision a run: the operating point tracks the level, the clock pin rises at 0.2 ns, the
# strobes about 0.24 ns later, and q is read 0.8 ns after them, because a decision within 1/32 LSB
# of the trip point takes over 0.5 ns. Outputs still between the rails then are counted (one of
# 899 decisions at tt).
TRAN = "tran 2p 1.25n 0 10p"
CLOCK_DELAY = "0.2n"


def trims(k):
    return [f"t{k}_{bit}" for bit in range(5, -1, -1)]


def deck(header, netlist, solver):
    lines = ["thresholds: 31 comparators on the ladder, each from its own share of the driver's output",
             f".include {header}", f".include {netlist}", ".option noinit", *solver,
             "vsup vdd 0 dc {vdd}", "iirefl vdd irefl dc 100u",
             "vvcmref vcmref_src 0 0.65", "rvcmref vcmref_src vcmref 1k",
             "vpd pd_src 0 0", "rpd pd_src pd 1k",
             f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY} 30p 30p 970p 2n)", "rclk clk_src clk 50"]

    # LADDER, BIAS AND CLOCK
    # The ladder senses a common mode like the driver's output: 0.65 V behind 300 ohm and 300 fF.
    for side in ("p", "n"):
        lines += [f"vsense{side} sense{side}_src 0 {COMMON_MODE}",
                  f"rsense{side} sense{side}_src sense{side} 300", f"csense{side} sense{side} 0 300f"]
    lines.append(" ".join(["xbias irefl vcmref pd", *BIAS, "vbl vdd 0 pfc_bias"]))
    lines.append(" ".join(["xladder sensep sensen vcmref vbl pd", *[f"tap{t}" for t in range(33)],
                           "vdd 0 pfc_ladder"]))
    lines.append(" ".join(["xclock clk pd", *[f"s{k}" for k in COMPARATORS], "capture vdd 0 pfc_clock"]))

    # COMPARATORS
    for k in COMPARATORS:
        for side in ("p", "n"):
            lines += [f"vl{side}{k} l{side}{k} 0 dc {COMMON_MODE}",
                      f"rl{side}{k} l{side}{k} in{side}{k} {SOURCE_OHM:g}",
                      f"cl{side}{k} in{side}{k} 0 {SOURCE_FF:g}f"]
        for pin in trims(k):
            lines += [f"v{pin} {pin}_src 0 dc 0", f"r{pin} {pin}_src {pin} 1k"]
        lines.append(" ".join([f"xc{k} inp{k} inn{k} tap{k} tap{32 - k} s{k}", *BIAS, *trims(k),
                               f"q{k} vdd 0 pfc_comparator"]))
        lines.append(f"cq{k} q{k} 0 5f")
    return lines


def thresholds(pipe):
    lines = ["op"]
    for t in range(33):
        lines += [f"let tap = v(tap{t})", f"echo @@tap {t} $&tap"]
    output = pipe.command(lines + ["destroy all"])
    taps = {}
    for line in output:
        match = re.match(r"^@@tap (\d+) (\S+)$", line.strip())
        if match:
            taps[int(match.group(1))] = float(match.group(2))
    if sorted(taps) != list(range(33)):
        raise MeasurementError(f"taps missing from the operating point: {sorted(set(range(33)) - set(taps))}")
    return np.array([taps[k] - taps[32 - k] for k in COMPARATORS])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    (folder / ".spiceinit").write_text(spiceinit(header), encoding="utf-8")

    # STARTING POINT
    # A mismatch sample's operating point needs gmin or source stepping, about 40 s of the 31
    # comparators and the ladder, so it is found once and every decision's operating point starts
    # from its node voltages, which takes about two seconds. The same seed draws the same mismatch
    # in both runs. KLU refuses a nodeset on the nodes inside the ladder's resistor strings, so
    # the search runs on the default solver.
    start = deck(header, netlist, [".options klu"])
    start += [".control", "op", "wrnodev start.txt", ".endc", ".end"]
    batch(folder, "start", "\n".join(start) + "\n")
    if not (folder / "start.txt").is_file():
        raise MeasurementError("the starting operating point wrote no node voltages (start.log)")
    guesses = nodesets((folder / "start.txt").read_text(encoding="utf-8"))
    (folder / "start.inc").write_text("\n".join(guesses) + "\n", encoding="utf-8")
    search_deck = deck(header, netlist, [".include start.inc"]) + [".end"]
    (folder / "thresholds.sp").write_text("\n".join(search_deck) + "\n", encoding="utf-8")

    with Pipe(folder / "thresholds.sp", log=folder / "thresholds.log") as pipe:
        ideal = thresholds(pipe)
        comparators = NgspiceComparators(
            pipe, levels=[(f"vlp{k}", f"vln{k}") for k in COMPARATORS],
            trims=[[f"v{pin}" for pin in trims(k)] for k in COMPARATORS],
            outputs=[f"q{k}" for k in COMPARATORS], tran=TRAN, vdd=vdd, common_mode=COMMON_MODE)
        codes, before, after = search(comparators, ideal, WINDOW, STEPS, FINAL_WINDOW, FINAL_STEPS)

    offsets = (before - ideal) / LSB
    residuals = (after - ideal) / LSB
    dnl, inl = linearity(after)
    with open(folder / "trim_codes.txt", "w", encoding="utf-8") as table:
        table.write("comparator threshold_mv before_lsb code after_lsb\n")
        for k, threshold, offset, code, residual in zip(COMPARATORS, ideal, offsets, codes, residuals):
            table.write(f"{k} {1000 * threshold:.4f} {offset:.4f} {code:d} {residual:.4f}\n")

    figures = {"offset_sigma_lsb": float(np.std(offsets, ddof=1)),
               "offset_max_lsb": float(np.max(np.abs(offsets))),
               "residual_max_lsb": float(np.max(np.abs(residuals))),
               "dnl_lsb": dnl, "inl_lsb": inl, "decisions": comparators.runs,
               "undecided": comparators.undecided}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"thresholds: {error}", file=sys.stderr)
        sys.exit(1)
