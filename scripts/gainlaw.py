#!/usr/bin/env python3
"""Gain of every code, the degeneration conductance and the attenuator capacitance at every corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from headroom import DRIVER, MODELS, ROOT, corners, header  # noqa: E402
from rst import simple_table  # noqa: E402

TEMPERATURES = (-20, 27, 105)
CODES = range(32)
PROBED = (0, 31)
FREQUENCY = 10e6
JOBS = 3
CODE_PINS = ["g4", "g3", "g2", "g1", "g0"]
# Each array's section of the core, its ports, and the driver's nodes that the copy takes through
# a buffer (the attenuator switches return to vr). The attenuator's gate lines h0 to h4 follow the
# code pins while pd is low, so the copy takes the code pins in their place.
ARRAYS = {
    "degeneration": ("DEGENERATION ARRAY", ["s1", "s2"], []),
    "attenuator": ("INPUT ATTENUATOR", ["gp", "gn"], ["vr"]),
}
PROBE_VALUES = ("degeneration_ms", "attenuator_p_ff", "attenuator_n_ff")
HEADING = re.compile(r"^\*\s+[A-Z][A-Z0-9 -]*$")   # a section title of a cell


def section(title):
    """Device lines of one capitalised section of cells/pfd_core.sp, comments dropped."""
    found, inside = [], False
    for line in (ROOT / "cells/pfd_core.sp").read_text().splitlines():
        if HEADING.match(line.strip()) or line.lower().startswith(".ends"):
            inside = line.strip("* \t") == title
            continue
        if inside and line.strip() and not line.lstrip().startswith("*"):
            found.append(line)
    if not found:
        sys.exit(f"no devices under '* {title}' in cells/pfd_core.sp")
    return found


def nodes(line):
    """Nodes of an instance line; the last plain word is the model."""
    plain = [word for word in line.split(";")[0].split()[1:] if "=" not in word]
    return plain[:-1]


def probe_subckt(name, title, ports, buffered):
    """A copy of one array of the core as its own subcircuit, with the code pins, vdd and vss."""
    lines = [re.sub(r"\bh([0-4])\b", r"g\1", line) for line in section(title)]
    core_ports = set((ROOT / "cells/pfd_core.sp").read_text().split(".subckt pfd_core", 1)[1]
                     .splitlines()[0].split())
    outer = ports + CODE_PINS + buffered + ["vdd", "vss"]
    used = {node for line in lines for node in nodes(line)}

    # a core port outside the copy's ports would float in the copy
    stray = sorted((used & core_ports) - set(outer))
    if stray or not set(ports) <= used:
        sys.exit(f"gainlaw: the {title.lower()} of pfd_core uses {sorted(used & core_ports)}, "
                 f"the probe copy has {outer}")
    return [f".subckt {name} {' '.join(outer)}"] + lines + [f".ends {name}"]


def deck(corner, temp):
    lines = [f"gain law at {corner['name']}, {temp} C"] + header(dict(corner, temp=temp))
    lines += [
        ".param code=0",
        *DRIVER,
        "",
        "* ARRAY PROBES",
        "* Copies of the two arrays, on their own nodes and biased at the driver's operating point.",
        "* The code pins and the nodes the copies take from the core are buffered, so that the probes",
        "* load nothing in the driver.",
    ]
    for name, (title, ports, buffered) in ARRAYS.items():
        lines += probe_subckt(f"probe_{name}", title, ports, buffered)
    lines += [f"e{pin} probe_{pin} 0 {pin} 0 1" for pin in CODE_PINS]
    code_pins = " ".join(f"probe_{pin}" for pin in CODE_PINS)
    for name, dc in (("degeneration", 0.25), ("attenuator", 0.6)):
        buffered = ARRAYS[name][2]
        lines += [f"e{node} probe_{node} 0 xdut.xdrv.{node} 0 1" for node in buffered]
        lines += [
            f"v{name}bias {name}_bias 0 {dc}",
            f"v{name}p {name}_p {name}_bias dc 0 ac 0.5",
            f"v{name}n {name}_n {name}_bias dc 0 ac 0.5 180",
            f"x{name} {name}_p {name}_n {code_pins} {' '.join(f'probe_{node}' for node in buffered)} vdd 0 probe_{name}",
        ]

    omega = 2 * math.pi * FREQUENCY
    lines += ["", ".control"]
    for code in CODES:
        lines.append(f"alter vcode = {code}")
        if code in PROBED:
            lines += [
                "op",
                "let source = v(xdut.xdrv.xcore.s1)",
                "let gate = v(xdut.xdrv.gp)",
                "alter vdegenerationbias = $&source",
                "alter vattenuatorbias = $&gate",
            ]
        lines += [
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            "let gain = db(v(outp) - v(outn))",
            f'echo "value {code} gain_db $&gain"',
        ]
        if code in PROBED:
            lines += [
                "let drive = v(degeneration_p) - v(degeneration_n)",
                "let conductance = 1e3 * real((i(vdegenerationn) - i(vdegenerationp)) / 2 / drive)",
                f"let capacitance_p = -1e15 * imag(i(vattenuatorp) / v(attenuator_p)) / {omega}",
                f"let capacitance_n = -1e15 * imag(i(vattenuatorn) / v(attenuator_n)) / {omega}",
                f'echo "value {code} degeneration_ms $&conductance"',
                f'echo "value {code} attenuator_p_ff $&capacitance_p"',
                f'echo "value {code} attenuator_n_ff $&capacitance_n"',
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(stdout, where, fields):
    """The value lines of a run, keyed by their fields; a garbled one stops the script."""
    values = {}
    for line in stdout.splitlines():
        if not line.startswith("value"):
            continue
        words = line.split()
        try:
            number = float(words[-1])
        except ValueError:
            number = math.nan
        if len(words) != fields + 2 or not math.isfinite(number):
            sys.exit(f"{where}: garbled line from ngspice: {line!r}")
        values[tuple(words[1:-1]) if fields > 1 else words[1]] = number
    return values


def run(corner, temp, folder):
    where = f"gainlaw: {corner['name']}, {temp} C"
    path = Path(folder) / f"law_{corner['name']}_{temp}.sp"
    path.write_text(deck(corner, temp))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    try:
        values = {(int(code), name): value for (code, name), value in parse(result.stdout, where, 2).items()}
    except ValueError as error:
        sys.exit(f"{where}: garbled code in a value line: {error}")
    expected = [(code, "gain_db") for code in CODES] + [(code, name) for code in PROBED for name in PROBE_VALUES]
    missing = [key for key in expected if key not in values]
    if result.returncode != 0 or missing:
        sys.exit(f"{where}: ngspice failed (exit {result.returncode}, {len(missing)} values missing, "
                 f"first {missing[:3]}):\n{result.stdout[-3000:]}{result.stderr[-2000:]}")

    # the two gates must see the same attenuator
    for code in PROBED:
        p, n = values[(code, "attenuator_p_ff")], values[(code, "attenuator_n_ff")]
        if abs(p - n) > 0.01 * abs(p):
            sys.exit(f"{where}: attenuator capacitance differs between gp ({p:.1f} fF) "
                     f"and gn ({n:.1f} fF) at code {code}")
    print(f"{where} done", file=sys.stderr)
    return values


def summary(values):
    gains = [values[(code, "gain_db")] for code in CODES]
    steps = [(gains[code] - gains[code - 1], code) for code in CODES if code > 0]
    return {
        "code0": gains[0],
        "code31": gains[31],
        "range": gains[31] - gains[0],
        "step_max": max(steps),
        "step_min": min(steps),
        "degeneration": [values[(code, "degeneration_ms")] for code in PROBED],
        "attenuator": [values[(code, "attenuator_p_ff")] for code in PROBED],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="doc/gain_law.rst")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()
    jobs = [(corner, temp) for corner in corners() for temp in TEMPERATURES]
    with tempfile.TemporaryDirectory() as folder:
        spiceinit = (MODELS.parent / ".spiceinit").read_text()
        (Path(folder) / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
        with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, JOBS))) as pool:
            results = list(pool.map(lambda job: summary(run(*job, folder)), jobs))

    rows = []
    for (corner, temp), law in zip(jobs, results):
        step_max, step_min = law["step_max"], law["step_min"]
        rows.append([
            corner["name"], f"{temp}",
            f"{law['code0']:+.2f}", f"{law['code31']:+.2f}", f"{law['range']:.2f}",
            f"{step_max[0]:.3f}", f"{step_max[1] - 1}-{step_max[1]}",
            f"{step_min[0]:.3f}", f"{step_min[1] - 1}-{step_min[1]}",
            f"{law['degeneration'][0]:.2f}", f"{law['degeneration'][1]:.2f}",
            f"{law['attenuator'][0]:.0f}", f"{law['attenuator'][1]:.0f}",
        ])
    heads = ["corner", "temp", "code 0", "code 31", "range", "step max", "codes", "step min", "codes",
             "Gs 0 (mS)", "Gs 31 (mS)", "Ca 0 (fF)", "Ca 31 (fF)"]

    def worst(key, pick, index=None):
        value = lambda item: item[1][key] if index is None else item[1][key][index]  # noqa: E731
        (corner, temp), law = pick(zip(jobs, results), key=value)
        return law, f"{corner['name']} and {temp} C"

    code0, code0_at = worst("code0", max)
    code31, code31_at = worst("code31", min)
    largest, largest_at = worst("step_max", max, 0)
    smallest, smallest_at = worst("step_min", min, 0)
    lines = [
        "Gain law",
        "========",
        "",
        "Generated by scripts/gainlaw.py (make budget or make gain-law) from ngspice runs of the whole",
        "driver with the testbench harness, on the schematic of every cell (the extracted core is not used",
        "here). Do not edit by hand.",
        "",
        "Each locked corner keeps its process, supply and passive corners and is run at -20, 27 and",
        "105 C. The gains are the differential gain in dB at 10 MHz, from one ac point per code with",
        "the code set through vcode, as in the ac bench. The range is code 31 less code 0, and the",
        "largest and smallest steps are taken between adjacent codes over all 32, with the pair of",
        "codes where each occurs.",
        "",
        "Gs and Ca are measured in the same run on copies of the core's two arrays, taken from",
        "cells/pfd_core.sp and placed on their own nodes, with their code pins buffered from the",
        "driver's. They are biased at the driver's quiescent operating point of that code (s1 for the",
        "degeneration array, gp for the attenuator) and driven differentially at 10 MHz.",
        "",
        "- Gs is the degeneration conductance between s1 and s2, the real part of the differential",
        "  current over the differential voltage, so the tails and the pair do not enter it.",
        "- Ca is the attenuator's capacitance from one gate to ground, the imaginary part of the gate",
        "  current over the gate voltage divided by 2 pi f. It is read on gp and checked against gn.",
        "",
    ] + simple_table(heads, rows) + [""] + textwrap.wrap(
        f"The highest code-0 gain is {code0['code0']:+.2f} dB at {code0_at}, and the lowest code-31 gain is "
        f"{code31['code31']:+.2f} dB at {code31_at}. The largest step is {largest['step_max'][0]:.3f} dB "
        f"at {largest_at} (codes {largest['step_max'][1] - 1} to {largest['step_max'][1]}), and the "
        f"smallest is {smallest['step_min'][0]:.3f} dB at {smallest_at} (codes {smallest['step_min'][1] - 1} "
        f"to {smallest['step_min'][1]}).", width=100) + [""]
    Path(arguments.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
