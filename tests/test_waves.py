import numpy as np
import pytest

from benches.waves import BenchError, read_table, rising_edges, value_at
from tests.synthetic import write_table


def test_rising_edges_interpolate_and_ignore_falls():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert rising_edges(time, values, 0.5) == pytest.approx([0.5, 3.5])


def test_value_outside_the_run_fails():
    with pytest.raises(BenchError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_table_round_trip(tmp_path):
    write_table(tmp_path / "t.txt", {"time": np.arange(3.0), "v(a)": np.array([1.0, 2.0, 3.0])})
    table = read_table(tmp_path / "t.txt")
    assert table["v(a)"].tolist() == [1.0, 2.0, 3.0]


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        read_table(tmp_path / "none.txt")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "t.txt").write_text("time a\n0 1\n1 x\n")
    with pytest.raises(BenchError):
        read_table(tmp_path / "t.txt")


def test_short_rows_fail(tmp_path):
    (tmp_path / "t.txt").write_text("time a b\n0 1\n1 2\n")
    with pytest.raises(BenchError):
        read_table(tmp_path / "t.txt")


def test_supply_voltage_needs_a_number(monkeypatch):
    from benches.waves import supply_voltage
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert supply_voltage() == pytest.approx(1.08)
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(BenchError):
        supply_voltage()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(BenchError):
        supply_voltage()
