#!/usr/bin/env python3
"""HD3 against output swing at codes 0, 16 and 31, and the gain of every code, on the fitted model."""

import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from headroom import corners  # noqa: E402
from plots import extracted_header  # noqa: E402
from rst import simple_table  # noqa: E402
import model as bench  # noqa: E402
from pfdmeas.wrdata import MeasurementError, read_columns  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = (0, 16, 31)
SWINGS_MVPPD = (100, 200, 300, 400, 500, 600, 700, 800)


def with_code(text, code):
    return text.replace(".param code=31", f".param code={code}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", default="doc/model_sweep.rst")
    parser.add_argument("--plot", default="doc/plots/hd3_swing.png")
    arguments = parser.parse_args()
    corner = next((c for c in corners() if c["name"] == arguments.corner), None)
    if corner is None:
        sys.exit(f"model_sweep: no corner named {arguments.corner}")

    failures = []
    results = {}
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        lines = extracted_header(corner)
        split = next(i for i, line in enumerate(lines) if "/extracted/" in line)
        header, netlist = folder / "header.lib", folder / "netlist.lib"
        header.write_text("\n".join(lines[:split]) + "\n")
        netlist.write_text("\n".join(line for line in lines[split:] if "pomflashdriver.sp" not in line) + "\n")

        # FIT AT THE CORNER
        osdi = bench.compile_model(folder)
        (folder / ".spiceinit").write_text(bench.spiceinit(header, osdi))
        transistors = bench.TRANSISTORS.format(netlist=netlist, top=bench.TOP)
        decks = {
            "ac": bench.deck("sweep: gains and response", header, transistors, bench.AC_CONTROL),
            "transfer": bench.deck("sweep: slow transfer", header, transistors,
                                   bench.TRAN_CONTROL.format(overdrive=bench.OVERDRIVE, output="transfer.txt"),
                                   timing=bench.SLOW_TIMING),
            "cin": bench.deck("sweep: input capacitance", header, transistors,
                              bench.CIN_CONTROL.format(output="cin_transistors.txt")),
        }
        for deck_name, text in decks.items():
            (folder / f"{deck_name}.sp").write_text(text)
        bench.run_all(folder, list(decks))
        gain_values, c3, f1, f2 = bench.fit(folder)
        codes, capacitance = bench.input_loads(folder / "cin_transistors.txt")
        inputs = bench.attenuator_law(codes, capacitance)
        (folder / "pfdmodel.lib").write_text(bench.model_card(gain_values, c3, f1, f2, inputs))

        # GAIN OF EVERY CODE ON THE MODEL
        # The bench's own ac deck, run on the model once the fit has read the transistors' tables.
        (folder / "model_ac.sp").write_text(bench.deck("sweep: model gains", header, bench.MODEL, bench.AC_CONTROL))
        bench.ngspice(folder, "model_ac")
        table = read_columns(folder / "gains.txt", ["codes", "real_part", "imag_part"], min_rows=32)
        model_gains = 20 * np.log10(np.hypot(table["real_part"], table["imag_part"]))

        # HD3 AGAINST SWING
        for code in CODES:
            for swing in SWINGS_MVPPD:
                run = f"hd3_{code}_{swing}"
                control = bench.TRAN_CONTROL.format(overdrive=swing / 500, output=f"{run}.txt")
                (folder / f"{run}.sp").write_text(with_code(bench.deck(run, header, bench.MODEL, control), code))
                try:
                    bench.ngspice(folder, run)
                    results[(code, swing)] = bench.spectrum(folder / f"{run}.txt")
                except (bench.BenchError, MeasurementError) as error:
                    failures.append(f"code {code}, {swing} mVppd: {' '.join(str(error).split())}")
            print(f"model_sweep: code {code} done", file=sys.stderr)

    # PLOT
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in CODES:
        points = [(swing, results[(code, swing)]["hd3_dbc"]) for swing in SWINGS_MVPPD if (code, swing) in results]
        if points:
            axes.plot(*zip(*points), marker=".", label=f"code {code}")
    axes.axhline(-40, color="gray", linestyle="--", linewidth=0.8)
    axes.set(xlabel="output swing (mVppd)", ylabel="HD3 (dBc)",
             title=f"HD3 at 245 MHz on the model fitted at {corner['name']}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.plot)

    # TABLES
    heads = ["swing (mVppd)"] + [f"code {code}" for code in CODES]
    rows = [[f"{swing}"] + [f"{results[(code, swing)]['hd3_dbc']:.1f}" if (code, swing) in results else "failed"
                            for code in CODES] for swing in SWINGS_MVPPD]
    gain_rows = [[f"{code}", f"{20 * math.log10(gain_values[code]):+.3f}", f"{model_gains[code]:+.3f}"]
                 for code in range(32)]
    text = [
        "Model sweep",
        "===========",
        "",
        f"Generated by scripts/model_sweep.py (make model-sweep) at {corner['name']} ({corner['process']},",
        f"{corner['vdd']} V, {corner['temp']} C). Do not edit by hand. The model was fitted from ngspice runs of",
        "the whole driver with its extracted cells (gains of every code at 10 MHz and two poles from the",
        "code-31 response, both from the input pins, the input capacitance of codes 0, 8, 16, 24 and",
        "31, the cubic from a slow transfer sweep at code 31), as the model bench does.",
        f"Fitted poles {f1 / 1e9:.2f} and {f2 / 1e9:.2f} GHz, cubic {c3:.4g} /V^2.",
        "",
        "The cubic is fitted at code 31 only, and the model applies it to the input at every code, so",
        "the figures of codes 0 and 16 are the model's, not a prediction of the transistors.",
        "",
        "HD3 at 245 MHz (dBc)",
        "--------------------",
        "",
    ]
    text += simple_table(heads, rows)
    text += ["", "Gain of every code (dB)", "-----------------------", ""]
    text += simple_table(["code", "fitted", "model at 10 MHz"], gain_rows)
    text += ["", "Failed runs", "-----------", ""]
    text += [f"- {failure}" for failure in failures] or ["None."]
    Path(arguments.output).write_text("\n".join(text) + "\n")
    if failures:
        print(f"model_sweep: {len(failures)} runs failed, listed in {arguments.output}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasurementError) as error:
        sys.exit(f"model_sweep: {' '.join(str(error).split())}")
