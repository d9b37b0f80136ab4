#!/usr/bin/env python3
"""Supply current of the driver in power-down, branch by branch, from transient runs."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from headroom import CELLS, MODELS, ROOT, corners, header, read_subckts  # noqa: E402
from rst import simple_table  # noqa: E402

CODE = 31
ACTIVE_S = 2e-6               # pd low, then raised
HOLD_S = 20e-6                # pd high to the end of the run
WINDOW_S = 2e-6               # averaging stretch at the end of each state
EDGE_S = 100e-12
STEP_S = 1e-9
MAX_STEP_S = 10e-9
IREF = 100e-6
LISTED_A = 1e-9               # smaller branches are summed per cell
DRIFT = 0.01                  # of the total, between the last two stretches of the hold
CLOSURE = 1e-3                # of the total, for the sum of every branch from vdd
RAILS = ("vdd", "vss")
ROLES = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb"}


def instrument(cell, subckts):
    """The cell with a 0 V source between every device terminal and vdd or vss.

    Returns the netlist and the list of (cell, device, model, terminal, rail, source).
    """
    text, probes, current = [], [], None
    for number, line in enumerate((ROOT / "cells" / f"{cell}.sp").read_text().splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            text.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            model, nodes = plain[-1], plain[:-1]
            if model not in subckts:
                extra = []
                for index, node in enumerate(nodes):
                    if node not in RAILS:
                        continue
                    terminal = ROLES.get(model, "123456789")[index]
                    source = f"vam_{keyword}_{terminal}"
                    private = f"{node}_{keyword}_{terminal}"
                    nodes[index] = private
                    if node == "vdd":
                        extra.append(f"{source} vdd {private} 0")
                    else:
                        extra.append(f"{source} {private} vss 0")
                    probes.append((current, keyword, model, terminal, node, source))
                parameters = [word for word in words[1:] if "=" in word]
                line = " ".join([keyword] + nodes + [model] + parameters)
                text += [line] + extra
                continue
        elif current and keyword[0] in "rcvilmdqbegfh+":
            sys.exit(f"pd_branches: cells/{cell}.sp line {number} is not an x instance and is not handled: {line}")
        text.append(line)
    return "\n".join(text) + "\n", probes


def paths(subckts):
    """Hierarchical prefix of every instance of each cell under xdut."""
    found = {"pomflashdriver": ["xdut"]}

    def walk(cell, path):
        for name, model, _ in subckts[cell]["instances"]:
            if model in subckts:
                found.setdefault(model, []).append(f"{path}.{name}")
                walk(model, f"{path}.{name}")

    walk("pomflashdriver", "xdut")
    return found


def deck(corner, cells_folder, vectors):
    fall = ACTIVE_S + HOLD_S
    lines = [f"power-down branches at {corner['name']}, code {CODE}"]
    lines += [line for line in header(corner) if "/cells/" not in line]
    lines += [f".include {cells_folder / cell}.sp" for cell in CELLS]
    lines += [
        f".param code={CODE}",
        f".include {ROOT}/benches/harness.inc",
        "vsigp sigp 0 dc 0.9",
        "vsign sign 0 dc 0.9",
        "vdriver vdd vdd_driver 0",
        "vsink vss_driver 0 0",
        "xdut inp inn outp outn vcmref iref g4 g3 g2 g1 g0 pd vdd_driver vss_driver pomflashdriver",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"alter @vpdset[pwl] = [ 0 0 {ACTIVE_S} 0 {ACTIVE_S + EDGE_S} 1 ]",
        "save " + " ".join(f"{vector}#branch" for vector in vectors) + " v(pd) v(xdut.xdrv.vgcm)",
        f"tran {STEP_S} {fall} 0 {MAX_STEP_S}",
        "wrdata branches.txt " + " ".join(f"i({vector})" for vector in vectors) + " v(pd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def micro(current):
    return f"{current * 1e6:.3f}".replace("-0.000", "0.000")


def average(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        sys.exit(f"pd_branches: fewer than 10 points between {start:g} and {stop:g} s")
    return np.trapezoid(values[inside], time[inside], axis=0) / (time[inside][-1] - time[inside][0])


def run(corner, root, cells_folder, vectors):
    folder = root / corner["name"]
    folder.mkdir()
    (folder / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text() + "set num_threads=1\n")
    (folder / "run.sp").write_text(deck(corner, cells_folder, vectors))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    output = folder / "branches.txt"
    if result.returncode != 0 or not output.exists() or "error" in result.stdout.lower():
        sys.exit(f"pd_branches: ngspice failed at {corner['name']}:\n{result.stdout[-3000:]}{result.stderr[-2000:]}")
    names = output.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(output, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(names) != len(vectors) + 2:
        sys.exit(f"pd_branches: {output} holds {len(names)} columns, {len(vectors) + 2} expected")
    time, currents, pd = data[:, 0], data[:, 1:-1], data[:, -1]

    # pd must have reached the rail
    vdd = corner["vdd"]
    if abs(np.interp(ACTIVE_S - WINDOW_S, time, pd)) > 1e-3 or abs(pd[-1] - vdd) > 1e-3:
        sys.exit(f"pd_branches: pd did not follow vpdset at {corner['name']}")

    stop = ACTIVE_S + HOLD_S
    active = average(time, currents, ACTIVE_S - WINDOW_S, ACTIVE_S)
    earlier = average(time, currents, stop - 2 * WINDOW_S, stop - WINDOW_S)
    down = average(time, currents, stop - WINDOW_S, stop)
    return dict(zip(vectors, active)), dict(zip(vectors, earlier)), dict(zip(vectors, down))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="doc/pd_branches.rst")
    parser.add_argument("--corner", action="append", help="these corners (default ff_hot and tt)")
    arguments = parser.parse_args()
    named = {corner["name"]: corner for corner in corners()}
    chosen = arguments.corner or ["ff_hot", "tt"]
    unknown = [name for name in chosen if name not in named]
    if unknown:
        sys.exit(f"pd_branches: unknown corner {unknown}")

    subckts = read_subckts()
    prefixes = paths(subckts)

    with tempfile.TemporaryDirectory() as folder:
        root = Path(folder)
        cells_folder = root / "cells"
        cells_folder.mkdir()
        probes = []
        for cell in CELLS:
            text, found = instrument(cell, subckts)
            (cells_folder / f"{cell}.sp").write_text(text)
            probes += found

        # every probe at every place its cell is used
        branches = []
        for cell, device, model, terminal, rail, source in probes:
            for prefix in prefixes.get(cell, []):
                branches.append((cell, f"{prefix}.{device}", model, terminal, rail, f"v.{prefix}.{source}"))
        vectors = [branch[-1] for branch in branches] + ["vdriver", "vsink"]

        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run, named[name], root, cells_folder, vectors) for name in chosen}
            results = {name: future.result() for name, future in futures.items()}

    # BRANCHES AND CHECKS
    summary = {}
    per_device = {}
    for name in chosen:
        active, earlier, down = results[name]
        total, sink = down["vdriver"], down["vsink"]
        drift = abs(earlier["vdriver"] - total)
        if drift > DRIFT * abs(total):
            sys.exit(f"pd_branches: the supply current at {name} still moves by {drift * 1e6:.3f} uA "
                     f"over the last {WINDOW_S * 1e6:g} us of the hold")
        supplied = sum(down[vector] for _, _, _, _, rail, vector in branches if rail == "vdd")
        sunk = sum(down[vector] for _, _, _, _, rail, vector in branches if rail == "vss")
        if abs(supplied - total) > CLOSURE * abs(total) + 1e-9:
            sys.exit(f"pd_branches: the branches from vdd add up to {supplied * 1e6:.3f} uA at {name}, "
                     f"the supply to {total * 1e6:.3f} uA")
        if abs(sunk - sink) > CLOSURE * abs(sink) + 1e-9:
            sys.exit(f"pd_branches: the branches to vss add up to {sunk * 1e6:.3f} uA at {name}, "
                     f"the ground return to {sink * 1e6:.3f} uA")
        summary[name] = {"total": total, "sink": sink, "active": active["vdriver"], "drift": drift}
        for cell, path, model, terminal, rail, vector in branches:
            entry = per_device.setdefault(path, {"cell": cell, "model": model, "values": {}})
            values = entry["values"].setdefault(name, {"vdd": 0.0, "vss": 0.0, "terminals": set()})
            values[rail] += down[vector]
            if abs(down[vector]) >= LISTED_A:
                values["terminals"].add(terminal)

    # TABLE
    heads = ["cell", "device", "model", "terminals"]
    for name in chosen:
        heads += [f"{name} from vdd", f"{name} to vss"]
    rows, listed = [], {name: {"vdd": 0.0, "vss": 0.0} for name in chosen}
    order = ["pfd_core", "pfd_bias", "pfd_couple", "pfd_cmsense", "pfd_open"]
    for cell in order:
        members = [(path, entry) for path, entry in per_device.items() if entry["cell"] == cell]
        shown = [(path, entry) for path, entry in members
                 if any(max(abs(values["vdd"]), abs(values["vss"])) >= LISTED_A
                        for values in entry["values"].values())]
        shown.sort(key=lambda item: -abs(item[1]["values"][chosen[0]]["vdd"]) - abs(item[1]["values"][chosen[0]]["vss"]))
        for path, entry in shown:
            terminals = set().union(*(values["terminals"] for values in entry["values"].values()))
            row = [cell, path.removeprefix("xdut.xdrv."), entry["model"], ",".join(sorted(terminals))]
            for name in chosen:
                values = entry["values"][name]
                row += [micro(values["vdd"]), micro(values["vss"])]
                listed[name]["vdd"] += values["vdd"]
                listed[name]["vss"] += values["vss"]
            rows.append(row)
        rest = [entry for path, entry in members if (path, entry) not in shown]
        if rest:
            row = [cell, f"{len(rest)} others", "", ""]
            for name in chosen:
                row += [micro(sum(entry["values"][name]["vdd"] for entry in rest)),
                        micro(sum(entry["values"][name]["vss"] for entry in rest))]
            rows.append(row)
    totals = [["", "listed branches", "", ""], ["", "driver, measured", "", ""]]
    for name in chosen:
        totals[0] += [micro(listed[name]["vdd"]), micro(listed[name]["vss"])]
        totals[1] += [micro(summary[name]["total"]), micro(summary[name]["sink"])]
    table = simple_table(heads, rows + totals)

    # DOCUMENT
    described = ", ".join(
        f"{name} ({named[name]['process']}, {named[name]['vdd']} V, {named[name]['temp']} C, "
        f"rppd {named[name].get('res', 'typ')}, MIM {named[name].get('cap', 'typ')})" for name in chosen)
    lines = [
        "Supply current in power-down",
        "============================",
        "",
        "Generated by scripts/pd_branches.py (make pd-branches) from ngspice transient runs of the",
        "whole driver with the testbench harness, on the schematic of every cell (the extracted core",
        "is not used here). Do not edit by hand.",
        "",
        "With pd high the tails' gate line is pulled to vss, the error amplifier and the main replica",
        "feed are off and the outputs rest at vdd through the loads. What remains is the keeper with",
        "its own feed, the attenuator return sink, the pd inverter and the leakage of the",
        "devices that are off. The reference current into iref keeps flowing and is not part of the",
        "driver's supply current, although it returns to vss through the driver.",
        "",
        "Run",
        "---",
        "",
        f"Corners: {described}. The code is {CODE} and the inputs rest at 0.9 V with no tone.",
        f"Each run is a single transient that holds pd low for {ACTIVE_S * 1e6:g} us, raises it and holds",
        f"it high for {HOLD_S * 1e6:g} us. The active current is the average over the last",
        f"{WINDOW_S * 1e6:g} us before pd rises, and every power-down figure is the average over the last",
        f"{WINDOW_S * 1e6:g} us of the hold. A 0 V source is placed in series with every device terminal",
        "that touches vdd or vss in a temporary copy of each cell, so the terminal currents of a device",
        "are measured directly, gate and junction leakage included.",
        "",
        "Totals",
        "------",
        "",
    ]
    total_rows = []
    for name in chosen:
        values = summary[name]
        total_rows.append([
            name,
            f"{values['active'] * 1e3:.3f}",
            f"{values['total'] * 1e6:.2f}",
            f"{values['sink'] * 1e6:.2f}",
            f"{(values['sink'] - values['total']) * 1e6:.2f}",
            f"{values['drift'] * 1e9:.1f}",
        ])
    lines += simple_table(["corner", "active (mA)", "power-down (uA)", "return to vss (uA)",
                           "difference (uA)", "drift (nA)"], total_rows)
    lines += [
        "",
        "The supply current is the current from vdd into the driver's vdd pin and the return is the",
        "current from its vss pin. Their difference is the 100 uA reference, which returns to vss",
        "through the reference diode (xbias.xmb). The drift is the change of the power-down",
        f"supply current between the last two {WINDOW_S * 1e6:g} us stretches of the hold.",
        "",
        "Branches",
        "--------",
        "",
        "Currents in uA, positive from vdd into the device and from the device into vss. The",
        f"terminals column gives the device terminals that carry {LISTED_A * 1e9:g} nA or more",
        "(d, g, s and b for a MOS device, and 1, 2 and the body 3 for a resistor). Devices with",
        f"less than {LISTED_A * 1e9:g} nA at every terminal are summed in one row per cell. The last two rows",
        "compare the listed branches with the measured supply and return currents.",
        "",
    ]
    lines += table + [""]
    Path(arguments.output).write_text("\n".join(lines))
    for name in chosen:
        print(f"pd_branches: {name} power-down {summary[name]['total'] * 1e6:.2f} uA, "
              f"active {summary[name]['active'] * 1e3:.3f} mA", file=sys.stderr)


if __name__ == "__main__":
    main()
