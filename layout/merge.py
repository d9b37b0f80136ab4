#!/usr/bin/env python3
"""Fold the repeated fingers and units of Magic's extraction of a cell into instances with m.

Magic extracts every gate finger, resistor unit and MIM unit as its own instance, about 1,000 in
pfd_core and 60 transistors in pfd_bias, and each PSP instance costs a full model evaluation in
every time step. Instances of one model with the same nodes and the same parameters (width,
length, junction areas and perimeters) are electrically the same device repeated, so they become
one instance with m, which the kit's models multiply. A MOS instance whose drain and source are
listed the other way round is turned so that it can join its group, with its areas and
perimeters turned with it. Parasitic capacitors and every other line pass through unchanged.
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def split(line):
    words = line.split()
    model = next((word for word in words if word in MODELS), None)
    if model is None:
        return None
    position = words.index(model)
    values = OrderedDict()
    for word in words[position + 1:]:
        if "=" not in word:
            raise NetlistError(f"expected name=value after the model, got {word!r} in: {line}")
        name, value = word.split("=", 1)
        values[name] = value
    return words[0], model, words[1:position], values


def turned(model, nodes, values):
    """The MOS instance with drain and source in a fixed order, so that turned fingers match."""
    if model not in MOS:
        return nodes, values
    if len(nodes) != 4:
        raise NetlistError(f"{model} needs 4 nodes, got {len(nodes)}")
    drain, gate, source, bulk = nodes
    if drain <= source:
        return nodes, values
    values = OrderedDict((SWAPPED.get(name, name), value) for name, value in values.items())
    return [source, gate, drain, bulk], values


def fold(lines):
    groups = OrderedDict()
    order = []
    for line in lines:
        parts = split(line) if line[:1] in "Xx" else None
        if parts is None:
            order.append(line)
            continue
        _, model, nodes, values = parts
        count = int(values.pop("m", "1"))
        nodes, values = turned(model, nodes, values)
        key = (model, tuple(nodes), tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = [values, 0]
            order.append(key)
        groups[key][1] += count

    out = []
    for index, item in enumerate(order):
        if isinstance(item, str):
            out.append(item)
            continue
        model, nodes, _ = item
        values, count = groups[item]
        text = " ".join(f"{name}={value}" for name, value in values.items())
        out.append(f"X{index} {' '.join(nodes)} {model} {text} m={count}")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    try:
        lines = Path(arguments.netlist).read_text().splitlines()
        folded = fold(lines)
    except (OSError, NetlistError, ValueError) as error:
        sys.exit(f"merge: {arguments.netlist}: {error}")
    if not any(line.startswith(".subckt") for line in folded):
        sys.exit(f"merge: {arguments.netlist}: no subcircuit")
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in folded if line[:1] in "Xx")
    Path(arguments.output).write_text("\n".join(folded) + "\n")
    print(f"merge: {before} instances folded into {after}", file=sys.stderr)


if __name__ == "__main__":
    main()
