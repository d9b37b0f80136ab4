#!/usr/bin/env python3
"""Datasheet curves of the driver with its extracted core, from plain ngspice runs at every corner."""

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

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EXTRACTED = ROOT / "build/extracted/pfd_core_folded.spice"
LEAVES = ["pfd_couple", "pfd_cmsense", "pfd_bias"]
OPEN_LOOP = [
    f".include {ROOT}/benches/harness.inc",
    "vsigp sigp 0 0.9",
    "vsign sign 0 0.9",
    "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 vdd 0 cmsense cms pfd_open",
    "vprobe cmsense cms dc 0 ac 1",
    "iprobe 0 cms dc 0 ac 0",
]


def extracted_header(corner):
    """The corner's models with the extracted core in place of the schematic of pfd_core."""
    lines = [line for line in header(corner) if "/cells/" not in line]
    lines += [f".include {EXTRACTED}"] + [f".include {ROOT}/cells/{cell}.sp" for cell in LEAVES]
    return lines + [f".include {ROOT}/cells/pomflashdriver.sp"]


def simulate(folder, name, corner, body, outputs, harness=DRIVER):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"{name} at {corner['name']}"] + extracted_header(corner)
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


def responses(folder, corner, codes):
    body = ["set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        body += [f"alter vcode = {code}", "ac dec 40 10e6 10e9", "let response = db(v(outp) - v(outn))",
                 f"wrdata response_{code}.txt response", "destroy all"]
    tables = simulate(folder, "response", corner, body, [f"response_{code}.txt" for code in codes])
    return {code: tables[f"response_{code}.txt"] for code in codes}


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="doc/plots")
    arguments = parser.parse_args()
    if not EXTRACTED.exists():
        sys.exit(f"plots: {EXTRACTED} is missing; run make extract first")
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update({"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9})
    chosen = corners()
    typical = next(corner for corner in chosen if corner["name"] == "tt")

    with tempfile.TemporaryDirectory() as folder:
        spiceinit = (MODELS.parent / ".spiceinit").read_text()
        (Path(folder) / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")

        # GAIN AND COMMON MODE AGAINST CODE
        gain_figure, gain_axes = plt.subplots()
        common_figure, common_axes = plt.subplots()
        for corner in chosen:
            gains, errors = gain_and_common_mode(folder, corner)
            label = f"{corner['name']} ({corner['temp']} C)"
            gain_axes.plot(range(32), gains, marker=".", label=label)
            common_axes.plot(range(32), errors, marker=".", label=label)
            print(f"plots: {corner['name']} done", file=sys.stderr)
        gain_axes.set(xlabel="code", ylabel="gain at 10 MHz (dB)", title="Gain against code, extracted core")
        common_axes.set(xlabel="code", ylabel="output common mode - vcmref (mV)",
                        title="Quiescent output common mode, extracted core")
        for figure, axes, name in ((gain_figure, gain_axes, "gain_code"), (common_figure, common_axes, "common_mode")):
            axes.grid(True, alpha=0.3)
            axes.legend(fontsize=7)
            figure.tight_layout()
            figure.savefig(output / f"{name}.png")

        # RESPONSE OF CODES 0, 16 AND 31
        figure, axes = plt.subplots()
        for code, table in responses(folder, typical, (0, 16, 31)).items():
            axes.semilogx(table[:, 0], table[:, 1], label=f"code {code}")
        axes.set(xlabel="frequency (Hz)", ylabel="differential gain (dB)",
                 title="Response at tt, 27 C, extracted core")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(output / "response.png")

        # COMMON-MODE LOOP
        figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
        for code, (frequency, loop) in common_mode_loop(folder, typical, (0, 31)).items():
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"code {code}")
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), label=f"code {code}")
        magnitude.set(ylabel="loop gain (dB)", title="Common-mode loop at tt, 27 C, extracted core")
        phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
        for axes in (magnitude, phase):
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(output / "cmloop.png")


if __name__ == "__main__":
    main()
