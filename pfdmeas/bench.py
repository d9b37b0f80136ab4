"""Frame of the command benches: the sign-off's environment, the kit's models and ngspice runs."""

import math
import os
import re
import subprocess
from pathlib import Path

from .wrdata import MeasurementError

FAILURE = re.compile(r"error|aborted|too small|singular|not found|cannot|can not", re.IGNORECASE)

# KLU warns of a singular matrix on a gmin step that it then retries with a smaller one. An
# operating point that fails for good still prints "failed".
RETRIED_STEP = re.compile(r"^\s*Warning: singular matrix:")


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def spiceinit(header):
    """Start-up lines for a deck that includes the sign-off header: one thread and the kit's OSDI
    models, which sit beside its models folder."""
    text = Path(header).read_text(encoding="utf-8")
    found = re.search(r"^\.lib\s+(\S+)", text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{header}: no .lib line to find the kit's models")
    libraries = sorted((Path(found.group(1)).parent.parent / "osdi").glob("*.osdi"))
    if not libraries:
        raise MeasurementError(f"no OSDI libraries beside {found.group(1)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in libraries]
    return "\n".join(lines) + "\n"


def failures(lines):
    return [line.strip() for line in lines if FAILURE.search(line) and not RETRIED_STEP.match(line)]


def batch(folder, name, text):
    """Writes NAME.sp in the folder, runs it and returns its output lines, failing on any error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text, encoding="utf-8")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the path") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output, encoding="utf-8")
    if result.returncode != 0:
        raise MeasurementError(f"{name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    found = failures(output.splitlines())
    if found:
        raise MeasurementError(f"{name}.sp: {found[0]} (see {name}.log)")
    return output.splitlines()


def tagged(lines, tag):
    """The number printed as '@@TAG VALUE'."""
    for line in lines:
        match = re.match(rf"^@@{tag} (\S+)$", line.strip())
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise MeasurementError(f"{tag} reads {match.group(1)!r}") from None
    raise MeasurementError(f"no {tag} printed")


def indexed(lines, tag):
    """Finite numbers printed as '@@TAG INDEX VALUE', by index."""
    pattern = re.compile(rf"^@@{tag} (\d+) (\S+)$")
    values = {}
    for line in lines:
        match = pattern.match(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        values[index] = finite(match.group(2), f"{tag} {index}")
    return values


def finite(text, name):
    """The finite number that text holds, or a failure that names what it belongs to."""
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} reads {text!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} reads {value}")
    return value


NODE_VOLTAGE = re.compile(r"^\.ic v\((\S+)\) = (\S+)$")


def nodesets(text):
    """.nodeset lines from the node voltages that ngspice's wrnodev writes as '.ic v(NODE) = VALUE'
    below comment lines."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line)
        if not match:
            raise MeasurementError(f"node voltage line not understood: {line!r}")
        value = finite(match.group(2), f"node {match.group(1)}")
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise MeasurementError("no node voltages written")
    return lines
