import numpy as np
import pytest

from benches import patterns
from benches.drift import decode
from benches.waves import BenchError
from tests.synthetic import bench_table

LOW_VDD = 1.08


def table(inputs_mv, decisions=None, squarer=41):
    extra = {f"null{bit}": LOW_VDD * ((squarer >> bit) & 1) for bit in range(6)}
    result = bench_table(inputs_mv, decisions, extra=extra)
    for name in ("bitclk", "strobe", "rst_sync", "rx_data"):
        result[name] = result[name] * LOW_VDD / 1.2
    return result


def inputs(one_mv=9.0, zero_mv=-5.0):
    values = [-20.0] * (patterns.DRIFT_BITS + 1)
    for first in (patterns.DRIFT_LOW_FIRST, patterns.DRIFT_HIGH_FIRST):
        for offset, bit in enumerate(patterns.expected_bits(patterns.DRIFT_PATTERN)):
            values[first + offset] = one_mv if bit else zero_mv
    return values


def test_clean_runs_give_the_margins():
    values = inputs()
    values[patterns.DRIFT_HIGH_FIRST] = 4.0
    values[patterns.DRIFT_LOW_FIRST + 1] = -3.5
    result = decode(table(values))
    assert result["errors"] == 0
    assert result["one_margin_mv"] == pytest.approx(4.0)
    assert result["zero_margin_mv"] == pytest.approx(3.5)
    assert result["squarer_code"] == 41


def test_a_wrong_decision_is_an_error():
    values = inputs()
    decisions = [int(value > 0) for value in values]
    decisions[patterns.DRIFT_HIGH_FIRST + 1] = 1
    result = decode(table(values, decisions))
    assert result["errors"] == 1


def test_short_run_fails():
    with pytest.raises(BenchError):
        decode(table(inputs()[:8]))
