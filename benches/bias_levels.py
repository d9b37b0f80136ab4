import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "pfd_bias.sp"
NGSPICE_MINUTES = 10
FAILURE = re.compile(r"error|failed|aborted|too small|singular|not found|transient op", re.IGNORECASE)
FIGURES = ["level_err_mv", "vbn_err_mv", "vgcm_err_mv", "vgcm_pd_err_mv", "vbn_pd_err_mv", "vr_err_mv",
           "vbn_mv", "vgcm_mv", "vr_mv", "vgcm_pd_mv", "vbn_pd_mv", "vbn_sch_mv", "vgcm_sch_mv", "vgcm_pd_sch_mv"]


class BenchError(Exception):
    pass


# DECK
# Four copies, each with its own 100 uA and its own loads: the drawn cell and the schematic,
# each with pd low and pd high, so that one operating point gives every level. The loads are
# the driver's at DC: the tails and the error amplifier's tail on vbn, the two gate resistors
# into the pair's gates on vgcm, and the 15 k return on vr. The pair's sources are held at
# 0.25 V, where the replica puts them, its drains at vcmref and the error amplifier's tail
# node at 0.2 V.

LOADS = """\
.subckt bias_loads vbn vgcm vr vdd tail drain common
xmt1 tail vbn 0 0 sg13_lv_nmos w=1500u l=1u ng=300
xmt2 tail vbn 0 0 sg13_lv_nmos w=1500u l=1u ng=300
xmea common vbn 0 0 sg13_lv_nmos w=50u l=1u ng=10
xrgp vgcm gp 0 rhigh w=0.5u l=143u
xrgn vgcm gn 0 rhigh w=0.5u l=143u
xm1 drain gp tail 0 sg13_lv_nmos w=300u l=0.13u ng=60
xm2 drain gn tail 0 sg13_lv_nmos w=300u l=0.13u ng=60
xrvr vdd vr 0 rppd w=0.5u l=29u
.ends bias_loads
"""

COPY = """\
i{name} vdd iref_{name} dc 100u
x{name} iref_{name} vbn_{name} vgcm_{name} vr_{name} {pd} pdb_{name} vdd 0 {cell}
xload_{name} vbn_{name} vgcm_{name} vr_{name} vdd tail drain common bias_loads
"""

CONTROL = """\
.control
op
let vbn_err = abs(v(vbn_drawn) - v(vbn_schematic))
let vgcm_err = abs(v(vgcm_drawn) - v(vgcm_schematic))
let vgcm_pd_err = abs(v(vgcm_drawn_pd) - v(vgcm_schematic_pd))
let vbn_pd_err = abs(v(vbn_drawn_pd) - v(vbn_schematic_pd))
let on_err = (vbn_err + vgcm_err + abs(vbn_err - vgcm_err)) / 2
let pd_err = (vgcm_pd_err + vbn_pd_err + abs(vgcm_pd_err - vbn_pd_err)) / 2
let level_err_mv = 1000 * (on_err + pd_err + abs(on_err - pd_err)) / 2
let vbn_err_mv = 1000 * vbn_err
let vgcm_err_mv = 1000 * vgcm_err
let vgcm_pd_err_mv = 1000 * vgcm_pd_err
let vbn_pd_err_mv = 1000 * vbn_pd_err
let vr_err_mv = 1000 * abs(v(vr_drawn) - v(vr_schematic))
let vbn_mv = 1000 * v(vbn_drawn)
let vgcm_mv = 1000 * v(vgcm_drawn)
let vr_mv = 1000 * v(vr_drawn)
let vgcm_pd_mv = 1000 * v(vgcm_drawn_pd)
let vbn_pd_mv = 1000 * v(vbn_drawn_pd)
let vbn_sch_mv = 1000 * v(vbn_schematic)
let vgcm_sch_mv = 1000 * v(vgcm_schematic)
let vgcm_pd_sch_mv = 1000 * v(vgcm_schematic_pd)
{prints}
.endc
"""


def deck(header, netlist, schematic):
    lines = ["pfd_bias levels: extracted cell against its schematic, pd low and high",
             f".include {header}", f".include {netlist}", f".include {schematic}", "",
             "vsupply vdd 0 {vdd}", "bhigh high 0 v = v(vdd)",
             "vtail tail 0 0.25", "vdrain drain 0 0.65", "vcommon common 0 0.2", "", LOADS]
    for name, cell, pd in (("drawn", "pfd_bias", "0"), ("schematic", "pfd_bias_schematic", "0"),
                           ("drawn_pd", "pfd_bias", "high"), ("schematic_pd", "pfd_bias_schematic", "high")):
        lines.append(COPY.format(name=name, cell=cell, pd=pd))
    prints = "\n".join(f"print {name}" for name in FIGURES)
    lines += [CONTROL.format(prints=prints), ".end"]
    return "\n".join(lines) + "\n"


def renamed(text):
    # The schematic goes in under another name beside the extracted cell, which keeps pfd_bias.
    text, count = re.subn(r"(?im)^(\.subckt\s+)pfd_bias\b", r"\1pfd_bias_schematic", text)
    text, ends = re.subn(r"(?im)^(\.ends\s+)pfd_bias\b", r"\1pfd_bias_schematic", text)
    if count != 1 or ends != 1:
        raise BenchError(f"{SCHEMATIC}: expected one .subckt pfd_bias and one .ends pfd_bias")
    return text


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run(folder):
    try:
        result = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"levels.sp ran past {NGSPICE_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / "levels.log").write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'levels.log'}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{line.strip()} (see {folder / 'levels.log'})")
    return log


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    values = {}
    for name in FIGURES:
        if name not in found or not math.isfinite(found[name]):
            raise BenchError(f"{name} was not printed as a number")
        values[name] = found[name]
    return values


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    schematic = folder / "pfd_bias_schematic.sp"
    schematic.write_text(renamed(SCHEMATIC.read_text(encoding="utf-8")), encoding="utf-8")
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), schematic)
    (folder / "levels.sp").write_text(text, encoding="utf-8")
    for name, value in figures(run(folder)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bias_levels: {error}", file=sys.stderr)
        sys.exit(1)
