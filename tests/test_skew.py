import pytest

from benches.skew import skewed
from benches.waves import BenchError

NETLIST = """.subckt squarer inp inn outp outn
xmq1 outn gqp legp vss sg13_lv_nmos w=8u l=0.13u ng=16
xmq2 outp gqn legp vss sg13_lv_nmos w=8u l=0.13u ng=16
.ends squarer
.subckt other a b
xmq1 a gqp b vss sg13_lv_nmos w=1u l=1u
.ends other
"""


def test_one_gate_gets_the_source():
    text = skewed(NETLIST, ("squarer", "xmq1", "gqp"), 5e-3)
    lines = text.splitlines()
    assert "vskew skewed_gate gqp 0.005" in lines
    assert lines[lines.index("vskew skewed_gate gqp 0.005") + 1].startswith("xmq1 outn skewed_gate legp")
    assert "xmq1 a gqp b vss sg13_lv_nmos w=1u l=1u" in lines
    assert text.count("vskew") == 1


def test_missing_device_fails():
    with pytest.raises(BenchError):
        skewed(NETLIST, ("squarer", "xmq9", "gqp"), 5e-3)


def test_wrong_gate_fails():
    with pytest.raises(BenchError):
        skewed(NETLIST, ("squarer", "xmq2", "gqp"), 5e-3)
