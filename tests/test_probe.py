import pytest

from plesiowake.probe import probed
from plesiowake.waves import MeasurementError

TOP = """.subckt plesiowake VDD VSS A
xbias VDD VSS hold holdo busy n1 n2 pw_bias
xload VDD VSS n1 n2 load
.ends
"""


def test_probe_each_output():
    text = probed(TOP, ["ia", "ib"])
    assert ".subckt plesiowake_probed VDD VSS A" in text
    assert "xbias VDD VSS hold holdo busy probe_ia probe_ib pw_bias" in text
    assert "vprobe_ia probe_ia n1 0" in text and "vprobe_ib probe_ib n2 0" in text
    assert "xload VDD VSS n1 n2 load" in text


def test_probe_port_count_mismatch():
    with pytest.raises(MeasurementError):
        probed(TOP, ["ia"])


def test_probe_no_bias():
    with pytest.raises(MeasurementError):
        probed(".subckt plesiowake A\n.ends\n", ["ia"])
