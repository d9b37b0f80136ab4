#!/usr/bin/env python3
"""Datasheet curves of the driver with its extracted cells, from plain ngspice runs at every corner."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from headroom import DRIVER, MODELS, ROOT, corners, header  # noqa: E402
from pfdmeas.cmloop import loop_gain  # noqa: E402
from pfdmeas.pd import EDGE_S as PD_EDGE_S, HOLD_S as PD_HOLD_S, TONE_HZ as WAKE_TONE_HZ  # noqa: E402
from pfdmeas.pd import wake as wake_time  # noqa: E402
from pfdmeas.step import EDGES_S, HOLD_S, TOLERANCE_V, settling  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EXTRACTED = {cell: ROOT / f"build/extracted/{cell}_folded.spice"
             for cell in ["pfd_core", "pfd_couple", "pfd_cmsense", "pfd_bias"]}
OPEN_LOOP = [
    f".include {ROOT}/benches/harness.inc",
    "vsigp sigp 0 0.9",
    "vsign sign 0 0.9",
    "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 cmsense cms pfd_open",
    "vprobe cmsense cms dc 0 ac 1",
    "iprobe 0 cms dc 0 ac 0",
]
STEP = [
    f".include {ROOT}/benches/harness.inc",
    "vsigp sigp 0 dc 0.9 ac 0.5 pwl(0 0.9)",
    "vsign sign 0 dc 0.9 ac 0.5 180 pwl(0 0.9)",
    "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver",
]
WAKE = [
    f".include {ROOT}/benches/harness.inc",
    "vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0 10e6)",
    "vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 0 10e6)",
    "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver",
]
WAKE_FALL_S = PD_HOLD_S + 0.25 / WAKE_TONE_HZ   # pd falls at the crest, as in benches/pd.sp
WAKE_RECORD_S = 2e-6
WAKE_LEAD_S = 0.1e-6
EDGE_S = 30e-12
SHOWN_EDGE_S = EDGES_S[1]
SHOWN_SPAN_S = 1.5e-9
BANDWIDTH_LIMIT_HZ = 1.5e9
LOW_FREQUENCY_LIMIT_DB = -0.1
PLOTS = ["gain_code", "common_mode", "response", "cmloop", "bandwidth_code", "step", "lowfreq", "wake"]
CORE = "extracted cells"


def extracted_header(corner):
    """The corner's models with the extracted netlist of every cell in place of its schematic."""
    lines = [line for line in header(corner) if "/cells/" not in line]
    lines += [f".include {path}" for path in EXTRACTED.values()]
    return lines + [f".include {ROOT}/cells/pomflashdriver.sp"]


def ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    sys.exit(f"plots: no subcircuit {cell} in {path}")


def core_header(corner):
    return header(corner) if CORE == "schematic core" else extracted_header(corner)


def simulate(folder, name, corner, body, outputs, harness=DRIVER):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"{name} at {corner['name']}"] + core_header(corner)
                              + [".param code=0"] + harness + [".control"] + body + [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    tables = {}
    for output in outputs:
        path = Path(folder) / output
        if result.returncode != 0 or not path.exists():
            sys.exit(f"plots: {name} failed at {corner['name']}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        tables[output] = np.loadtxt(path, skiprows=1)
        path.unlink()
    return tables


def gain_and_common_mode(folder, corner):
    body = ["set wr_singlescale", "set wr_vecnames", "let gain = vector(32)", "let common = vector(32)",
            "let codes = vector(32)", "let code = 0", "while code < 32", "  alter vcode = $&code", "  op",
            "  let error = 1000 * ((v(outp) + v(outn))/2 - v(vcmref))", "  set error_code = $&error",
            "  ac lin 1 10e6 10e6", "  let response = db(v(outp) - v(outn))", "  set gain_code = $&response",
            "  setplot const", "  let gain[code] = $gain_code", "  let common[code] = $error_code",
            "  let codes[code] = code", "  destroy all", "  let code = code + 1", "end", "setplot const",
            "setscale codes", "wrdata codes.txt gain common"]
    table = simulate(folder, "codes", corner, body, ["codes.txt"])["codes.txt"]
    return table[:, 1], table[:, 2]


def responses(folder, corner, codes, sweep="ac dec 40 10e6 10e9"):
    body = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        body += [f"alter vcode = {code}", sweep, "let response = db(v(outp) - v(outn))",
                 f"wrdata response_{code}.txt response", "destroy all"]
    tables = simulate(folder, "response", corner, body, [f"response_{code}.txt" for code in codes])
    return {code: tables[f"response_{code}.txt"] for code in codes}


def bandwidth(frequency, response):
    """Last falling crossing 3 dB below the 10 MHz gain, the rule of benches/ac.sp."""
    target = np.interp(10e6, frequency, response) - 3
    above = response > target
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if falling.size == 0:
        return np.nan
    index = falling[-1]
    fraction = (response[index] - target) / (response[index] - response[index + 1])
    return frequency[index] + fraction * (frequency[index + 1] - frequency[index])


def pwl(levels):
    points, previous = ["0 0.9"], "0.9"
    for edge, level in zip(EDGES_S, levels):
        points += [f"{edge:g} {previous}", f"{edge + EDGE_S:g} {level}"]
        previous = level
    return " ".join(points)


def steps(folder, corner, codes):
    positive = pwl(["$&low", "$&high", "$&low"])
    negative = pwl(["$&high", "$&low", "$&high"])
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15", "save outp outn"]
    for code in codes:
        # input levels for +-250 mV out
        body += [f"alter vcode = {code}", "ac lin 1 10e6 10e6", "let deviation = 0.125 / abs(v(outp) - v(outn))",
                 "let low = 0.9 - deviation", "let high = 0.9 + deviation"]

        body += [f"alter @vsigp[pwl] = [ {positive} ]", f"alter @vsign[pwl] = [ {negative} ]",
                 f"tran 5e-12 {EDGES_S[-1] + HOLD_S:g} 0 5e-12", "let vout = v(outp) - v(outn)",
                 f"wrdata step_{code}.txt vout", "destroy all"]
    tables = simulate(folder, "step", corner, body, [f"step_{code}.txt" for code in codes], STEP)
    return {code: tables[f"step_{code}.txt"] for code in codes}


def common_mode_loop(folder, corner, codes):
    body = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        body += [f"alter vcode = {code}",
                 "alter vprobe ac = 1", "alter iprobe ac = 0", "ac dec 40 100e3 20e9",
                 "let v1re = real(v(cms))", "let v1im = imag(v(cms))", "set voltageplot = $curplot",
                 "alter vprobe ac = 0", "alter iprobe ac = 1", "ac dec 40 100e3 20e9",
                 "let i2re = real(i(vprobe))", "let i2im = imag(i(vprobe))",
                 "let v1re = {$voltageplot}.v1re", "let v1im = {$voltageplot}.v1im",
                 f"wrdata loop_{code}.txt v1re v1im i2re i2im", "destroy all"]
    tables = simulate(folder, "loop", corner, body, [f"loop_{code}.txt" for code in codes], OPEN_LOOP)
    loops = {}
    for code in codes:
        table = tables[f"loop_{code}.txt"]
        loops[code] = (table[:, 0], loop_gain(table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]))
    return loops


def wake(folder, corner, codes):
    """v(outp) - v(outn) with pd falling at the crest of the tone, and always on."""
    body = ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save outp outn"]
    for code in codes:
        # input amplitude for 500 mVppd out
        body += [f"alter vcode = {code}", "alter @vpdset[pwl] = [ 0 0 ]",
                 f"ac lin 1 {WAKE_TONE_HZ:g} {WAKE_TONE_HZ:g}", "let amplitude = 0.125 / abs(v(outp) - v(outn))",
                 "let opposite = -amplitude", f"alter @vsigp[sin] = [ 0.9 $&amplitude {WAKE_TONE_HZ:g} ]",
                 f"alter @vsign[sin] = [ 0.9 $&opposite {WAKE_TONE_HZ:g} ]"]

        for run, points in (("on", "0 0"), ("fall", f"0 1 {WAKE_FALL_S:g} 1 {WAKE_FALL_S + PD_EDGE_S:g} 0")):
            body += [f"alter @vpdset[pwl] = [ {points} ]",
                     f"tran 1e-9 {WAKE_FALL_S + WAKE_RECORD_S:g} {WAKE_FALL_S - WAKE_LEAD_S:g} 1e-9",
                     "let vout = v(outp) - v(outn)", f"wrdata wake_{code}_{run}.txt vout", "destroy all"]
    outputs = [f"wake_{code}_{run}.txt" for code in codes for run in ("on", "fall")]
    tables = simulate(folder, "wake", corner, body, outputs, WAKE)
    return {code: (tables[f"wake_{code}_on.txt"], tables[f"wake_{code}_fall.txt"]) for code in codes}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="doc/plots")
    parser.add_argument("--only", action="append", choices=PLOTS, help="draw only these plots")
    parser.add_argument("--schematic-core", action="store_true",
                        help="use the schematic of every cell while the extracted netlists lag behind them")
    arguments = parser.parse_args()
    global CORE
    if arguments.schematic_core:
        CORE = "schematic core"
    else:
        for cell, path in EXTRACTED.items():
            if not path.exists():
                sys.exit(f"plots: {path} is missing; run make extract first")
            if ports(path, cell) != ports(ROOT / f"cells/{cell}.sp", cell):
                sys.exit(f"plots: the ports of {cell} in {path} differ from cells/{cell}.sp; "
                         "run make extract, or pass --schematic-core")
    drawn = set(arguments.only or PLOTS)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update({"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9})
    chosen = corners()
    named = {corner["name"]: corner for corner in chosen}
    typical = named["tt"]

    with tempfile.TemporaryDirectory() as folder:
        spiceinit = (MODELS.parent / ".spiceinit").read_text()
        (Path(folder) / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")

        # GAIN AND COMMON MODE AGAINST CODE
        if "gain_code" in drawn or "common_mode" in drawn:
            gain_figure, gain_axes = plt.subplots()
            common_figure, common_axes = plt.subplots()
            for corner in chosen:
                gains, errors = gain_and_common_mode(folder, corner)
                label = f"{corner['name']} ({corner['temp']} C)"
                gain_axes.plot(range(32), gains, marker=".", label=label)
                common_axes.plot(range(32), errors, marker=".", label=label)
                print(f"plots: {corner['name']} done", file=sys.stderr)
            gain_axes.set(xlabel="code", ylabel="gain at 10 MHz (dB)", title=f"Gain against code, {CORE}")
            common_axes.set(xlabel="code", ylabel="output common mode - vcmref (mV)",
                            title=f"Quiescent output common mode, {CORE}")
            for figure, axes, name in ((gain_figure, gain_axes, "gain_code"), (common_figure, common_axes, "common_mode")):
                axes.grid(True, alpha=0.3)
                axes.legend(fontsize=7)
                figure.tight_layout()
                figure.savefig(output / f"{name}.png")

        # RESPONSE OF CODES 0, 16 AND 31
        if "response" in drawn:
            figure, axes = plt.subplots()
            for code, table in responses(folder, typical, (0, 16, 31)).items():
                axes.semilogx(table[:, 0], table[:, 1], label=f"code {code}")
            axes.set(xlabel="frequency (Hz)", ylabel="differential gain (dB)",
                     title=f"Response at tt, 27 C, {CORE}")
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(fontsize=7)
            figure.tight_layout()
            figure.savefig(output / "response.png")

        # COMMON-MODE LOOP
        if "cmloop" in drawn:
            figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
            for code, (frequency, loop) in common_mode_loop(folder, typical, (0, 31)).items():
                magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"code {code}")
                phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=f"code {code}")
            magnitude.set(ylabel="loop gain (dB)", title=f"Common-mode loop at tt, 27 C, {CORE}")
            phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
            for axes in (magnitude, phase):
                axes.grid(True, which="both", alpha=0.3)
                axes.legend(fontsize=7)
            figure.tight_layout()
            figure.savefig(output / "cmloop.png")

        # BANDWIDTH AGAINST CODE
        if "bandwidth_code" in drawn:
            figure, axes = plt.subplots()
            for name in ("tt", "ff_cold", "ss_cold"):
                corner = named[name]
                tables = responses(folder, corner, range(32), "ac dec 20 1e6 1e10")
                bandwidths = [bandwidth(tables[code][:, 0], tables[code][:, 1]) / 1e9 for code in range(32)]
                axes.plot(range(32), bandwidths, marker=".", label=f"{name} ({corner['temp']} C)")
                print(f"plots: bandwidth at {name} done", file=sys.stderr)
            axes.axhline(BANDWIDTH_LIMIT_HZ / 1e9, color="gray", linestyle="--", linewidth=1)
            axes.set(xlabel="code", ylabel="-3 dB bandwidth (GHz)", title=f"Bandwidth against code, {CORE}")
            axes.grid(True, alpha=0.3)
            axes.legend(fontsize=7)
            figure.tight_layout()
            figure.savefig(output / "bandwidth_code.png")

        # STEP RESPONSE OF CODES 0, 16 AND 31
        if "step" in drawn:
            figure, (full, detail) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
            for code, table in steps(folder, typical, (0, 16, 31)).items():
                time, vout = table[:, 0], table[:, 1]
                measured = settling(time, vout)
                settle = f"settles in {measured['settle_ps']:.0f} ps"
                print(f"plots: step at code {code} {settle}, overshoot {measured['overshoot_pct']:.1f} %", file=sys.stderr)
                final = np.interp(SHOWN_EDGE_S + HOLD_S, time, vout) * 1e3
                shown = (time >= SHOWN_EDGE_S) & (time <= SHOWN_EDGE_S + SHOWN_SPAN_S)
                for axes in (full, detail):
                    axes.plot((time[shown] - SHOWN_EDGE_S) * 1e12, vout[shown] * 1e3, label=f"code {code}, {settle}")
                    axes.axhspan(final - TOLERANCE_V * 1e3, final + TOLERANCE_V * 1e3, color="gray", alpha=0.12,
                                 linewidth=0)
            detail.set_ylim(final - 5 * TOLERANCE_V * 1e3, final + 5 * TOLERANCE_V * 1e3)
            full.set(ylabel="differential output (mV)", title=f"Step response at tt, 27 C, {CORE}")
            detail.set(xlabel="time after the edge (ps)", ylabel="near the final value (mV)")
            for axes in (full, detail):
                axes.grid(True, alpha=0.3)
            full.legend(fontsize=7)
            figure.tight_layout()
            figure.savefig(output / "step.png")

        # LOW-FREQUENCY RESPONSE
        if "lowfreq" in drawn:
            figure, (full, detail) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
            for name, style in (("tt", "-"), ("ff_hot", "-.")):
                corner = named[name]
                tables = responses(folder, corner, (0, 16, 31), "ac dec 20 1e3 1e8")
                for index, (code, table) in enumerate(tables.items()):
                    frequency, relative = table[:, 0], table[:, 1] - np.interp(10e6, table[:, 0], table[:, 1])
                    color = f"C{index}"
                    for axes in (full, detail):
                        axes.semilogx(frequency, relative, color=color, linestyle=style,
                                      label=f"code {code}, {name} ({corner['temp']} C)")
                        axes.plot(1e6, np.interp(1e6, frequency, relative), color=color, marker="o", markersize=4)
            for axes in (full, detail):
                axes.axhline(LOW_FREQUENCY_LIMIT_DB, color="gray", linestyle="--", linewidth=1)
                axes.grid(True, which="both", alpha=0.3)
            detail.set_ylim(5 * LOW_FREQUENCY_LIMIT_DB, -LOW_FREQUENCY_LIMIT_DB)
            full.set(ylabel="gain relative to 10 MHz (dB)", title=f"Low-frequency response, {CORE}")
            detail.set(xlabel="frequency (Hz)", ylabel="near 0 dB (dB)")
            full.legend(fontsize=7)
            figure.tight_layout()
            figure.savefig(output / "lowfreq.png")

        # WAKE FROM POWER-DOWN
        if "wake" in drawn:
            figure, (full, detail) = plt.subplots(2, 1, figsize=(6.4, 4.8))
            largest = 8 * TOLERANCE_V
            for name, style in (("tt", "-"), ("ss_cold", "--")):
                corner = named[name]
                for index, (code, (always, woken)) in enumerate(wake(folder, corner, (31, 0)).items()):
                    time = woken[:, 0]
                    shift = (time - WAKE_FALL_S) * 1e6
                    difference = woken[:, 1] - np.interp(time, always[:, 0], always[:, 1])
                    after, settled = wake_time(time, difference, WAKE_FALL_S + PD_EDGE_S / 2)
                    if after == 0.0:
                        settle = "within 7.8 mV throughout"
                    elif not settled:
                        settle = f"outside 7.8 mV at {WAKE_RECORD_S * 1e6:g} us"
                    else:
                        settle = f"within 7.8 mV after {after * 1e9:.0f} ns"
                    print(f"plots: wake at {name}, code {code} {settle}", file=sys.stderr)
                    label = f"code {code}, {name} ({corner['temp']} C), {settle}"
                    color = f"C{index}"
                    if name == "tt":
                        full.plot(shift, woken[:, 1] * 1e3, color=color, linewidth=0.8, label=f"code {code}, {name}")
                        full.plot((always[:, 0] - WAKE_FALL_S) * 1e6, always[:, 1] * 1e3, color="black",
                                  linewidth=0.5, linestyle=":", label="always on" if index else None)
                    detail.plot(shift, difference * 1e3, color=color, linestyle=style, linewidth=1, label=label)
                    largest = max(largest, np.abs(difference[time > WAKE_FALL_S + 0.1e-6]).max())

            # the first 100 ns of the wake run off the scale
            detail.axhspan(-TOLERANCE_V * 1e3, TOLERANCE_V * 1e3, color="gray", alpha=0.25, linewidth=0)
            detail.set_ylim(-1.2 * largest * 1e3, 1.2 * largest * 1e3)
            for axes in (full, detail):
                axes.axvline(0, color="black", linewidth=0.8, linestyle=":")
                axes.grid(True, alpha=0.3)
            full.annotate("pd falls", (0, 1), xycoords=("data", "axes fraction"), xytext=(3, -10),
                          textcoords="offset points", fontsize=7)
            full.set_xlim(-WAKE_LEAD_S * 1e6, 0.4)
            full.set(ylabel="differential output (mV)",
                     title=f"Wake from power-down at the crest of a 10 MHz tone, {CORE}")
            detail.set(xlabel="time after pd falls (us)", ylabel="minus the always-on run (mV)")
            full.legend(fontsize=6, loc="lower right", ncol=3)
            detail.legend(fontsize=6, loc="upper right")
            figure.tight_layout()
            figure.savefig(output / "wake.png")


if __name__ == "__main__":
    main()
