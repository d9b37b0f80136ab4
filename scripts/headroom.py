#!/usr/bin/env python3
"""Operating point and swing headroom of every MOS device at every locked corner."""

import argparse
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["pfd_core", "pfd_couple", "pfd_cmsense", "pfd_bias", "pomflashdriver"]
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
BOLTZMANN_OVER_Q = 8.617333e-5
TONE_HZ = 245e6
SETTLE_CYCLES = 12
RECORD_CYCLES = 2
FULL_SWING_PEAK = 0.5 / 2      # V, differential peak of 500 mVppd
TAIL_NOMINAL = 30 * 100e-6     # A, mirror ratio times iref
SOURCE = "xdut.xdrv.xcore.s1"
OUTPUTS = ("vcmfb", "source", "swing_mvppd", "source_min", "source_max")
STEPS_PER_CYCLE = 200
QUANTITIES = ["ids", "vgs", "vds", "vdss", "vth", "gm"]
DRIVER = [
    f".include {ROOT}/benches/harness.inc",
    "vsigp sigp 0 dc 0.9 ac 0.5",
    "vsign sign 0 dc 0.9 ac 0.5 180",
    "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver",
]


def read_subckts():
    """Map each subcircuit to its instances: (name, subcircuit or device, nodes)."""
    subckts = {}
    for cell in CELLS:
        current = None
        for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                subckts[current] = {"ports": words[2:], "instances": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0].lower().startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                subckts[current]["instances"].append((words[0].lower(), plain[-1], plain[:-1]))
    return subckts


def devices(subckts, cell, path, outer):
    """Every MOS device below cell, as (path, kind, [drain, gate, source, bulk] seen from the top)."""
    found = []
    ports = dict(zip(subckts[cell]["ports"], outer))

    def resolve(node):
        return ports.get(node, "0" if node == "0" else f"{path}.{node}")

    for name, model, nodes in subckts[cell]["instances"]:
        resolved = [resolve(node) for node in nodes]
        if model in MOS:
            found.append((f"{path}.{name}", MOS[model], resolved))
        elif model in subckts:
            found += devices(subckts, model, f"{path}.{name}", resolved)
    return found


def corners():
    limits = tomllib.loads((ROOT / "signoff/pomflashdriver.limits.toml").read_text())
    return limits["corner"]


def header(corner):
    section = {"tt": "typ"}
    res = corner.get("res", section.get(corner["process"], "typ"))
    cap = corner.get("cap", section.get(corner["process"], "typ"))
    return [
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ] + [f".include {ROOT}/cells/{cell}.sp" for cell in CELLS]


def deck(corner, code, found, gate_cm):
    period = 1 / TONE_HZ
    lines = [f"headroom at {corner['name']}, code {code}"] + header(corner)
    lines += [
        f".param code={code}",
        f".include {ROOT}/benches/harness.inc",
        f"vsigp sigp 0 dc 0.9 ac 0.5 sin(0.9 0.01 {TONE_HZ})",
        f"vsign sign 0 dc 0.9 ac 0.5 180 sin(0.9 -0.01 {TONE_HZ})",
        "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0 pomflashdriver",
    ]
    if gate_cm is not None:
        # a DC-coupled input: the pair's gates held at the input common mode
        lines.append(f"vgatecm xdut.xdrv.vgcm 0 {gate_cm}")
    lines += [
        ".control",
        "op",
        'echo "out vcmfb $&v(xdut.xdrv.xcore.vcmfb)"',
        f'echo "out source $&v({SOURCE})"',
    ]
    for path, kind, _ in found:
        for quantity in QUANTITIES:
            lines.append(f'echo "op {path} {quantity} $&@n.{path}.nsg13_lv_{kind}mos[{quantity}]"')

    # size the tone for full swing at the output
    lines += [
        f"ac lin 1 {TONE_HZ} {TONE_HZ}",
        "let gain = abs(v(outp) - v(outn))",
        f"let amplitude = {FULL_SWING_PEAK / 2} / gain",
        "let negative = -amplitude",
        f"alter @vsigp[sin] [ 0.9 $&amplitude {TONE_HZ} ]",
        f"alter @vsign[sin] [ 0.9 $&negative {TONE_HZ} ]",
    ]
    saves = sorted({node for _, _, nodes in found for node in nodes[:3]} - {"0"})
    lines.append(f"save outp outn {SOURCE} " + " ".join(saves))
    step = period / STEPS_PER_CYCLE
    stop = period * (SETTLE_CYCLES + RECORD_CYCLES)
    lines.append(f"tran {step} {stop} {period * SETTLE_CYCLES} {step}")
    lines.append("let swing = 1000 * (vecmax(v(outp) - v(outn)) - vecmin(v(outp) - v(outn)))")
    lines.append('echo "out swing_mvppd $&swing"')
    lines.append(f"let source_min = vecmin(v({SOURCE}))")
    lines.append(f"let source_max = vecmax(v({SOURCE}))")
    lines.append('echo "out source_min $&source_min"')
    lines.append('echo "out source_max $&source_max"')
    for path, kind, nodes in found:
        drain, source = (f"v({node})" if node != "0" else "0" for node in (nodes[0], nodes[2]))
        difference = f"{drain} - {source}" if kind == "n" else f"{source} - {drain}"
        lines.append(f"let vds_min = vecmin({difference})")
        lines.append(f'echo "swing {path} vds_min $&vds_min"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(corner, code, found, folder, gate_cm):
    deck_path = Path(folder) / f"headroom_{corner['name']}_{code}.sp"
    deck_path.write_text(deck(corner, code, found, gate_cm))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    table = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("op", "swing"):
            table.setdefault(words[1], {})[words[2]] = float(words[3])
        elif len(words) == 3 and words[0] == "out":
            table.setdefault("out", {})[words[1]] = float(words[2])
    expected = len(found) * (len(QUANTITIES) + 1)
    measured = sum(len(values) for key, values in table.items() if key != "out")
    missing = [name for name in OUTPUTS if name not in table.get("out", {})]
    if result.returncode != 0 or measured != expected or missing:
        sys.exit(f"headroom: ngspice failed at {corner['name']}, code {code} "
                 f"({measured} of {expected} values, missing {missing or 'none'}):\n"
                 f"{result.stdout[-3000:]}{result.stderr[-2000:]}")
    return table


ROLES = {"xm1": "pair", "xm2": "pair", "xmt1": "tail", "xmt2": "tail", "xmi1": "injection", "xmi2": "injection"}


def margins(corner, path, values31, values0):
    """Criterion margin (V) of a signal-path device, or None for a device off the signal path."""
    role = ROLES.get(path.split(".")[-1])
    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    if role in ("pair", "injection"):
        return values31["vds_min"] - vstar(values31) - 4 * thermal
    if role == "tail":
        return values0["vds_min"] - vstar(values0)
    return None


def vstar(values):
    """2 Id / gm, the overdrive of the gm/Id method; near 2 n kT/q in weak inversion."""
    return 2 * abs(values["ids"]) / values["gm"]


def table(corner, found, runs):
    rows = []
    for path, kind, _ in found:
        values31, values0 = runs[31][path], runs[0][path]
        margin = margins(corner, path, values31, values0)
        rows.append([
            path.removeprefix("xdut.xdrv."),
            f"{abs(values31['ids']) * 1e6:.1f}",
            f"{abs(values31['vgs']):.3f}",
            f"{abs(values31['vds']):.3f}",
            f"{vstar(values31):.3f}",
            f"{values31['vdss']:.3f}",
            f"{values31['vds_min']:.3f}",
            f"{values0['vds_min']:.3f}",
            "" if margin is None else f"{margin * 1000:+.0f}",
        ])
    heads = ["device", "Id (uA)", "Vgs", "Vds", "V*", "vdss", "Vds min 31", "Vds min 0", "margin (mV)"]
    widths = [max(len(row[i]) for row in rows + [heads]) for i in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="doc/headroom.rst")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--gate-cm", type=float, help="hold the pair's gates at this DC level (a DC-coupled input)")
    arguments = parser.parse_args()
    subckts = read_subckts()
    top = "inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd 0".split()
    found = devices(subckts, "pomflashdriver", "xdut", top)
    chosen = [corner for corner in corners() if not arguments.corner or corner["name"] in arguments.corner]
    lines = [
        "Headroom of every device",
        "========================",
        "",
        "Generated by scripts/headroom.py (make headroom) from ngspice runs of the whole driver with the",
        "testbench harness, on the schematic of every cell (the extracted core is not used here).",
        "Do not edit by hand.",
        "",
        "Currents and voltages are the quiescent operating point at code 31, in volts unless stated.",
        "V* is 2 Id/gm. vdss is the PSP model's own saturation voltage, which includes several kT/q",
        "in weak inversion and is listed for reference only. The minimum Vds columns come from whole",
        "cycles of a 245 MHz tone sized for 500 mVppd at the output, at codes 31 and 0. The margin",
        "applies the headroom criterion: the pair and the injection devices keep Vds >= V* + 4 kT/q",
        "at code 31, and the tails keep Vds >= V* at code 0. The line above each table gives the",
        "trough and crest of the pair's source s1 over the same cycles at codes 0 and 31.",
        "",
    ]
    if arguments.gate_cm is not None:
        lines[-1:-1] = [
            f"The pair's gates are held at {arguments.gate_cm} V by a source in the testbench, which is the",
            "DC-coupled input (the input common mode reaches the gates). The replica gate bias is overridden.",
            "",
        ]
    with tempfile.TemporaryDirectory() as folder:
        spiceinit = (MODELS.parent / ".spiceinit").read_text()
        (Path(folder) / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
        for corner in chosen:
            runs = {code: run(corner, code, found, folder, arguments.gate_cm) for code in (31, 0)}
            title = (f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C), "
                     f"output {runs[31]['out']['swing_mvppd']:.0f} and {runs[0]['out']['swing_mvppd']:.0f} mVppd")
            tail = abs(runs[31]["xdut.xdrv.xcore.xmt1"]["ids"])
            lines += [title, "-" * len(title), ""]
            swing = {code: (runs[code]["out"]["source_min"], runs[code]["out"]["source_max"]) for code in (0, 31)}
            lines += [
                f"Injection gates (vcmfb) at {runs[31]['out']['vcmfb']:.3f} V, pair sources at "
                f"{runs[31]['out']['source']:.3f} V, tail current {tail * 1e3:.2f} mA against "
                f"{TAIL_NOMINAL * 1e3:.1f} mA nominal ({(tail / TAIL_NOMINAL - 1) * 100:+.1f} %). "
                f"Over the tone s1 runs from {swing[0][0]:.3f} to {swing[0][1]:.3f} V at code 0 "
                f"and from {swing[31][0]:.3f} to {swing[31][1]:.3f} V at code 31.",
                "",
            ]
            lines += table(corner, found, runs) + [""]
            print(f"headroom: {corner['name']} done", file=sys.stderr)
    Path(arguments.output).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
