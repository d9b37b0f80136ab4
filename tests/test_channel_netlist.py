import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(path, name):
    text = (ROOT / path).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {name} in {path}"
    return match.group(1).split()


def test_committed_netlists_are_the_generated_ones():
    result = subprocess.run([sys.executable, "scripts/channel_netlist.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_channel_port_order():
    trims = [f"t{k}_{bit}" for k in range(1, 32) for bit in range(5, -1, -1)]
    expected = (["inp", "inn", "vcmref", "iref", "irefl", "g4", "g3", "g2", "g1", "g0", "pd", "clk"]
                + trims + [f"q{k}" for k in range(1, 32)] + ["vdd", "vss"])
    assert subckt_ports("cells/pomflashchannel.sp", "pomflashchannel") == expected


def test_every_comparator_is_its_own_instance_on_its_taps():
    text = re.sub(r"\n\+", " ", (ROOT / "cells/pfc_flash.sp").read_text())
    lines = [line.split() for line in text.splitlines() if re.match(r"xc\d", line)]
    assert len(lines) == 31
    for k, words in enumerate(lines, 1):
        assert words[0] == f"xc{k}"
        assert words[1:6] == ["inp", "inn", f"tap{k}", f"tap{32 - k}", f"s{k}"]
        assert words[-1] == "pfc_comparator"
        assert not any(word.startswith("m=") for word in words)


def test_no_instance_names_vdd_late():
    # ngspice 45 reads such a node as the .param of that name
    for path in ["cells/pfc_flash.sp", "cells/pomflashchannel.sp", "benches/channel_dut.inc",
                 "benches/flash_dut.inc"]:
        text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                assert "vdd" not in words[90:], f"{path}: {words[0]}"
