from pathlib import Path

import pytest

from pfdmeas.bench import nodesets
from pfdmeas.wrdata import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def test_nodesets_from_written_node_voltages():
    lines = nodesets((CASES / "wrnodev_sample.txt").read_text())
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(irefl)=0.420313", ".nodeset v(q5)=1.2",
                     ".nodeset v(xc1.fip)=0.225809", ".nodeset v(xladder.xopen.rr12)=-3.5e-05"]


@pytest.mark.parametrize("broken, message", [
    (".ic v(q5) = x1.2", "reads 'x1.2'"),
    (".ic v(q5) = nan", "reads nan"),
    (".ic v(q5) 1.2", "not understood"),
    ("q5 = 1.2", "not understood"),
])
def test_garbled_node_voltage_fails(broken, message):
    text = (CASES / "wrnodev_sample.txt").read_text().replace(".ic v(q5) = 1.2", broken)
    with pytest.raises(MeasurementError, match=message):
        nodesets(text)


def test_no_node_voltages_fail():
    with pytest.raises(MeasurementError, match="no node voltages"):
        nodesets("* Intermediate Transient Solution\n\n")
