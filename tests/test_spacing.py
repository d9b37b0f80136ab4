"""Spacing beside wide lines (the kit's M1.e, M1.f, Mn.e and Mn.f) through layout/spacing.drc, on
a case with a known answer and on the four drawn cells, which make test draws first."""

import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "layout" / "spacing.drc"
DRAWN = ["pfd_core", "pfd_couple", "pfd_cmsense", "pfd_bias"]


def markers(gds, tmp_path):
    """Rule names of the deck's markers on one GDS, one name for each edge pair."""
    report = tmp_path / "spacing.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert report.exists(), result.stdout + result.stderr
    root = ET.parse(report).getroot()
    assert root.find("categories") is not None, f"no categories in {report}"
    return [item.findtext("category").strip("'") for item in root.iter("item")]


def test_known_case(tmp_path):
    gds = tmp_path / "wide_spacing.gds"
    result = subprocess.run(["klayout", "-b", "-r", str(ROOT / "tests" / "cases" / "wide_spacing.py"),
                             "-rd", f"out={gds}"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert markers(gds, tmp_path) == ["M3.e"] * 3


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell(cell, tmp_path):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    assert gds.exists(), f"{gds} is not drawn (make layout)"
    assert markers(gds, tmp_path) == []
