import pytest

from benches import offsets
from benches.waves import BenchError

NETLIST = """.subckt squarer inp inn outp outn
xmt1 src5 ptrim vdd vdd sg13_lv_pmos w=4u l=2u ng=8
.ends squarer
.subckt other a b
.ends other
"""


def test_offset_goes_inside_the_squarer():
    lines = offsets.with_offset(NETLIST).splitlines()
    at = lines.index(offsets.OFFSET_DEVICE)
    assert lines[at + 1] == ".ends squarer"
    assert lines.count(offsets.OFFSET_DEVICE) == 1


def test_netlist_without_squarer_fails():
    with pytest.raises(BenchError):
        offsets.with_offset(".subckt other a b\n.ends other\n")


def test_forced_body_holds_every_code_pin():
    body = offsets.forced_body(0b100101, 1.2).splitlines()
    forced = sorted(line for line in body if line.startswith("vforce"))
    assert forced == ["vforce0 sq0 0 dc 1.2", "vforce1 sq1 0 dc 0", "vforce2 sq2 0 dc 1.2",
                      "vforce3 sq3 0 dc 0", "vforce4 sq4 0 dc 0", "vforce5 sq5 0 dc 1.2"]
    assert not any(line.startswith("xs") and "null" in line and "round" not in line for line in body)


def test_body_without_code_buffers_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "trim_body.inc").write_text("vdd vdd 0 1.2\n")
    monkeypatch.setattr(offsets.trim, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        offsets.forced_body(5, 1.2)
