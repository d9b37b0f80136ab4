import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL_DIR = ROOT / "xschem"
TESTBENCH = "pomflashdriver_tb.sch"
CELLS = ["pfd_core", "pfd_couple", "pfd_cmsense", "pfd_bias", "pomflashdriver"]


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no .subckt {name} in {path}")


def netlist(folder, tmp_path):
    """Netlist the testbench in folder with xschem in batch mode and return the SPICE text."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    out = tmp_path / "netlist"
    home = tmp_path / "home"
    out.mkdir()
    home.mkdir()
    result = subprocess.run(
        [xschem, "--rcfile", str(folder / "xschemrc"), "-n", "-s", "-q", "-x", "-o", str(out), "-N", "tb.spice",
         str(folder / TESTBENCH)],
        cwd=tmp_path, env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    spice = out / "tb.spice"
    assert spice.exists(), result.stdout + result.stderr
    return spice.read_text()


def instance(text, name="x1"):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return words[1:-1], words[-1]
    raise AssertionError(f"no instance {name} in the netlist:\n{text}")


def order_errors(text):
    """Where the driver's instance line departs from the SPICE order of pomflashdriver."""
    ports = subckt_ports(ROOT / "cells" / "pomflashdriver.sp", "pomflashdriver")
    nodes, model = instance(text)
    errors = []
    if model != "pomflashdriver":
        errors.append(f"model {model}")
    if len(nodes) != len(ports):
        errors.append(f"{len(nodes)} nodes against {len(ports)} ports")
    errors += [f"position {k}: {node} on port {port}" for k, (node, port) in enumerate(zip(nodes, ports))
               if node != port]
    return errors


# The testbench names every net after the port that it meets, so the instance line must read as
# the subcircuit's port list.
def test_instance_follows_spice_order(tmp_path):
    assert order_errors(netlist(SYMBOL_DIR, tmp_path)) == []


def test_netlist_includes_every_cell(tmp_path):
    text = netlist(SYMBOL_DIR, tmp_path)
    included = [Path(m).resolve() for m in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)]
    for cell in CELLS:
        assert (ROOT / "cells" / f"{cell}.sp").resolve() in included, cell
    assert "IS MISSING" not in text


def test_harness_loads_on_the_outputs(tmp_path):
    text = netlist(SYMBOL_DIR, tmp_path).lower().split("\n")
    lines = {line.split()[0]: line.split()[1:] for line in text if line and line[0] in "crv"}
    assert lines["cflashp"][:3] == ["flashp", "gnd", "200f"]
    assert lines["rwirep"][:3] == ["outp", "flashp", "30"]
    assert lines["rsrcn"][:3] == ["sign", "inn", "50"]


def test_swapped_symbol_pins_are_caught(tmp_path):
    copy = tmp_path / "xschem"
    shutil.copytree(SYMBOL_DIR, copy)
    patch = ROOT / "tests" / "faults" / "symbol_swapped_outputs.patch"
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    errors = order_errors(netlist(copy, tmp_path))
    assert errors == ["position 2: outn on port outp", "position 3: outp on port outn"]


def test_order_check_reads_a_short_line():
    text = "x1 inp inn outp outn pomflashdriver\n"
    assert "4 nodes against 14 ports" in order_errors(text)


def test_missing_instance_fails():
    with pytest.raises(AssertionError):
        instance("* empty\n")


# The testbench as a user runs it: the kit's ngspice start-up file in the run folder, with one
# thread, and the operating point that its control block prints.
def test_testbench_simulates(tmp_path):
    text = netlist(SYMBOL_DIR, tmp_path)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.exists(), spiceinit
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (run / "tb.spice").write_text(text)
    env = {**os.environ, "PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2", "HOME": str(tmp_path / "home")}
    result = subprocess.run(["ngspice", "-b", "tb.spice"], cwd=run, env=env, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    levels = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert set(levels) == {"outp", "outn", "vcmref"}, result.stdout[-2000:]
    for out in ("outp", "outn"):
        assert abs(float(levels[out]) - float(levels["vcmref"])) < 0.02, levels
