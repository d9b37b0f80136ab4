import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge import NetlistError, fold  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "extracted_fingers.spice"


def instances(lines):
    found = {}
    for line in lines:
        if line[:1] in "Xx":
            words = line.split()
            model = next(word for word in words if "=" not in word and word.startswith(("sg13", "rppd", "rhigh", "cap")))
            position = words.index(model)
            values = dict(word.split("=", 1) for word in words[position + 1:])
            found.setdefault(model, []).append((words[1:position], values))
    return found


def test_turned_finger_joins_its_twin():
    folded = instances(fold(CASE.read_text().splitlines()))
    fingers = sorted(folded["sg13_lv_nmos"], key=lambda item: item[1]["m"])
    assert len(fingers) == 2
    (inner_nodes, inner), (edge_nodes, edge) = fingers
    assert inner["m"] == "1" and inner["as"] == "0.95p"
    assert edge["m"] == "2"
    assert edge_nodes == ["a", "g", "s", "vss"]
    assert edge["ad"] == "0.95p" and edge["as"] == "1.7p"
    assert edge["pd"] == "5.38u" and edge["ps"] == "10.68u"


def test_units_fold_and_parasitics_pass_through():
    lines = fold(CASE.read_text().splitlines())
    folded = instances(lines)
    assert [values["m"] for _, values in folded["rppd"]] == ["2"]
    assert [values["m"] for _, values in folded["cap_cmim"]] == ["1"]
    assert "C0 a vss 1.5e-15" in lines
    assert lines[1].startswith(".subckt cell") and lines[-1] == ".ends cell"


def test_existing_multiplier_adds():
    lines = ["X0 a b vss rppd l=9u w=1u m=3", "X1 a b vss rppd l=9u w=1u"]
    assert instances(fold(lines))["rppd"][0][1]["m"] == "4"


def test_shorted_rhigh_dummies_fold():
    lines = ["X0 vss vss vss rhigh l=143u w=0.5u b=0", "X1 vss vss vss rhigh l=143u w=0.5u b=0",
             "X2 vgcm gp vss rhigh l=143u w=0.5u b=0"]
    folded = instances(fold(lines))["rhigh"]
    assert [(nodes, values["m"]) for nodes, values in folded] == [(["vss", "vss", "vss"], "2"),
                                                                  (["vgcm", "gp", "vss"], "1")]


def test_different_sizes_stay_apart():
    lines = ["X0 a g s vss sg13_lv_nmos w=5u l=0.13u", "X1 a g s vss sg13_lv_nmos w=5u l=0.14u"]
    assert len(instances(fold(lines))["sg13_lv_nmos"]) == 2


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError):
        fold(["X0 a g s vss sg13_lv_nmos w=5u l"])


def test_mos_with_three_nodes_fails():
    with pytest.raises(NetlistError):
        fold(["X0 a g s sg13_lv_nmos w=5u l=0.13u"])


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(tmp_path / "none.spice"),
                             "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_fails_without_subcircuit(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text("X0 a b vss rppd l=9u w=1u\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(netlist),
                             "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
