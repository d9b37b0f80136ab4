#!/usr/bin/env python3
"""Bandwidth, code-0 gain, steps and peaking of the whole driver against the attenuator switch width."""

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
from gainlaw import HEADING, parse  # noqa: E402
from headroom import DRIVER, MODELS, ROOT, corners, header  # noqa: E402
from rst import simple_table  # noqa: E402

WIDTHS = (1, 1.5, 2.5, 4, 6)     # um per unit
TEMP = -20
FREQUENCY = 10e6
JOBS = 3
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")


def core_copy(width):
    """pfd_core with every attenuator PMOS at the given width, and the cell's own width."""
    lines, inside, found = [], False, []
    for line in (ROOT / "cells/pfd_core.sp").read_text().splitlines():
        if HEADING.match(line.strip()) or line.lower().startswith(".ends"):
            inside = line.strip("* \t") == "INPUT ATTENUATOR"
        device, _, comment = line.partition(";")
        if inside and not line.lstrip().startswith("*") and "sg13_lv_pmos" in device.split():
            match = WIDTH.search(device)
            if not match:
                sys.exit(f"switch_sweep: no width on the attenuator switch line {line!r}")
            found.append(match.group(1))
            device = WIDTH.sub(f"w={width}u", device)
            line = device + (";" + comment if comment else "")
        lines.append(line)
    if not found or len(set(found)) != 1:
        sys.exit(f"switch_sweep: expected attenuator switches of one width in cells/pfd_core.sp, found {found}")
    return "\n".join(lines) + "\n", float(found[0])


def deck(corner, kind, core):
    lines = [f"switch sweep at {corner['name']}, {TEMP} C, {kind}"]
    for line in header(dict(corner, temp=TEMP)):
        if line.endswith("/cells/pfd_core.sp"):
            line = f".include {core}"
        lines.append(line)
    lines += [
        f".param code={31 if kind == 'bandwidth' else 0}",
        *DRIVER,
        ".control",
    ]
    if kind == "bandwidth":
        lines += [
            "ac dec 40 10e6 40e9",
            "let response = db(v(outp) - v(outn))",
            "let target = response[0] - 3",
            "meas ac bandwidth when response = target fall=last",
            "let bw_ghz = bandwidth / 1e9",
            'echo "value bw_ghz $&bw_ghz"',
        ]
    else:
        for code in range(32):
            lines += [
                f"alter vcode = {code}",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                "let gain = db(v(outp) - v(outn))",
                f'echo "value gain_{code} $&gain"',
                "destroy all",
            ]
        lines += [
            "alter vcode = 0",
            "ac dec 20 10e6 2e9",
            "let response = db(v(outp) - v(outn))",
            "let rise = vecmax(response) - response[0]",
            "meas ac edge find response at=1.5e9",
            "let droop = edge - response[0]",
            'echo "value rise_code0_db $&rise"',
            'echo "value edge_code0_db $&droop"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(width, kind, folder):
    corner_name = "ff_cold" if kind == "bandwidth" else "ss_cold"
    corner = next((corner for corner in corners() if corner["name"] == corner_name), None)
    if corner is None:
        sys.exit(f"switch_sweep: no corner {corner_name} in signoff/pomflashdriver.limits.toml")
    where = f"switch_sweep: {width} um, {kind} at {corner_name}"
    core = (Path(folder) / f"pfd_core_{width}u.sp").resolve()
    path = Path(folder) / f"sweep_{width}u_{kind}.sp"
    path.write_text(deck(corner, kind, core))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))

    values = parse(result.stdout, where, 1)
    expected = ["bw_ghz"] if kind == "bandwidth" else [f"gain_{code}" for code in range(32)] + ["rise_code0_db", "edge_code0_db"]
    missing = [name for name in expected if name not in values]
    if result.returncode != 0 or missing:
        sys.exit(f"{where}: ngspice failed (exit {result.returncode}, missing {missing[:4]}):\n"
                 f"{result.stdout[-3000:]}{result.stderr[-2000:]}")
    print(f"{where} done", file=sys.stderr)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="doc/switch_sweep.rst")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args()
    jobs = [(width, kind) for width in WIDTHS for kind in ("bandwidth", "codes")]
    with tempfile.TemporaryDirectory() as folder:
        spiceinit = (MODELS.parent / ".spiceinit").read_text()
        (Path(folder) / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
        for width in WIDTHS:
            text, design = core_copy(width)
            (Path(folder) / f"pfd_core_{width}u.sp").write_text(text)
        with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, JOBS))) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job, folder), jobs)))

    rows = []
    for width in WIDTHS:
        bandwidth, codes = results[(width, "bandwidth")], results[(width, "codes")]
        gains = [codes[f"gain_{code}"] for code in range(32)]
        step, upper = max((gains[code] - gains[code - 1], code) for code in range(1, 32))
        rows.append([
            f"{width:g}" + (" (design)" if math.isclose(width, design) else ""),
            f"{bandwidth['bw_ghz']:.2f}",
            f"{gains[0]:+.2f}",
            f"{gains[31]:+.2f}",
            f"{step:.3f} ({upper - 1}-{upper})",
            f"{codes['rise_code0_db']:.2f}",
            f"{codes['edge_code0_db']:+.2f}",
        ])
    heads = ["switch w (um)", "bandwidth (GHz)", "code 0 (dB)", "code 31 (dB)", "step max (dB)",
             "code-0 rise (dB)", "code 0 at 1.5 GHz (dB)"]
    intro = (
        "The attenuator switches were set to each width in a temporary copy of cells/pfd_core.sp, "
        "every unit alike, with the rest of the core unchanged. The bandwidth is the differential "
        "-3 dB point at code 31 at ff_cold and -20 C, taken as in the ac bench from 10 MHz to 40 GHz "
        "below the 10 MHz gain. The other columns are at ss_cold and -20 C: the gains of codes 0 and "
        "31 at 10 MHz, the largest step between adjacent codes over all 32 codes (one ac point at "
        "10 MHz each) with the codes where it occurs, and the largest rise of the code-0 response "
        "above its 10 MHz value up to 2 GHz. A rise of zero means that the code-0 response never "
        "exceeds its 10 MHz value, so the last column gives its change at 1.5 GHz against 10 MHz."
    )
    lines = [
        "Attenuator switch sweep",
        "=======================",
        "",
        "Generated by scripts/switch_sweep.py (make switch-sweep, outside CI) from ngspice runs of the",
        "whole driver with the testbench harness, on the schematic of every cell (the extracted core is",
        "not used here). Do not edit by hand.",
        "",
    ] + textwrap.wrap(intro, width=100) + [""] + simple_table(heads, rows) + [""]
    Path(arguments.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
