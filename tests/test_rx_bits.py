import numpy as np
import pytest

from benches import patterns
from benches.rx_bits import check, check_log
from benches.waves import BenchError
from tests.synthetic import VDD, bench_table


def trim_signals(code=19, done_ns=400.0, squarer=37):
    signals = {"trim_done": lambda t: np.where(t > done_ns * 1e-9, VDD, 0.0), "trim_range": 0.0}
    for bit in range(5):
        signals[f"trim_code{bit}"] = VDD * ((code >> bit) & 1)
        signals[f"thr_code{bit}"] = VDD * ((code >> bit) & 1)
    for bit in range(6):
        signals[f"null{bit}"] = VDD * ((squarer >> bit) & 1)
    return signals


def run(pattern, inputs_mv, decisions=None):
    before = [-5.0] * patterns.TRIM_BITS
    decisions = None if decisions is None else [0] * patterns.TRIM_BITS + decisions
    table = bench_table(before + inputs_mv, decisions, extra=trim_signals())
    return check(table, pattern, VDD)


def test_clean_pattern_has_no_errors():
    inputs = [12.0 if bit else -6.0 for bit in patterns.expected_bits(patterns.MIXED)]
    result = run(patterns.MIXED, inputs)
    assert result["errors"] == 0
    assert result["decoded"] == result["expected"]
    assert result["one_margin_mv"] == pytest.approx(12.0)
    assert result["zero_margin_mv"] == pytest.approx(6.0)
    assert result["trim_code"] == 19
    assert result["thr_code"] == 19
    assert result["squarer_code"] == 37
    assert result["least_margin_mv"] == pytest.approx(6.0)


def test_weak_signal_is_the_mean_weak_one_above_the_mean_zero():
    inputs = []
    for symbol in patterns.MIXED:
        inputs.append({"W": 10.0, "S": 80.0, "0": -4.0}[symbol])
    weak = [index for index, symbol in enumerate(patterns.MIXED) if symbol == "W"]
    inputs[weak[0]] = 14.0
    inputs[weak[1]] = 6.0
    result = run(patterns.MIXED, inputs)
    assert result["weak_signal_mv"] == pytest.approx(14.0)
    assert result["weak_charge_fc"] == pytest.approx(14.0e-3 * 0.3e-12 * 1e15)


@pytest.mark.parametrize("weak_first", [True, False])
def test_smallest_margins_found_wherever_they_are(weak_first):
    expected = patterns.expected_bits(patterns.MIXED)
    ones = [index for index, bit in enumerate(expected) if bit]
    zeros = [index for index, bit in enumerate(expected) if not bit]
    inputs = [30.0 if bit else -9.0 for bit in expected]
    inputs[ones[0] if weak_first else ones[-1]] = 2.5
    inputs[zeros[-1] if weak_first else zeros[0]] = -1.5
    result = run(patterns.MIXED, inputs)
    assert result["one_margin_mv"] == pytest.approx(2.5)
    assert result["zero_margin_mv"] == pytest.approx(1.5)
    assert result["least_margin_mv"] == pytest.approx(1.5)


def test_wrong_decisions_are_counted():
    expected = patterns.expected_bits(patterns.WEAK)
    decisions = list(expected)
    decisions[0] ^= 1
    decisions[5] ^= 1
    inputs = [12.0 if bit else -6.0 for bit in expected]
    result = run(patterns.WEAK, inputs, decisions)
    assert result["errors"] == 2


def test_a_one_below_threshold_shows_a_negative_margin():
    expected = patterns.expected_bits(patterns.WEAK)
    inputs = [12.0 if bit else -6.0 for bit in expected]
    inputs[expected.index(1)] = -0.5
    result = run(patterns.WEAK, inputs)
    assert result["errors"] == 1
    assert result["one_margin_mv"] == pytest.approx(-0.5)


def test_short_run_fails():
    table = bench_table([1.0] * 5, extra=trim_signals())
    with pytest.raises(BenchError):
        check(table, patterns.WEAK, VDD)


def test_missing_vector_fails():
    inputs = [12.0] * (patterns.TRIM_BITS + len(patterns.WEAK))
    table = bench_table(inputs, extra=trim_signals())
    del table["strobe"]
    with pytest.raises(BenchError):
        check(table, patterns.WEAK, VDD)


def test_unfinished_search_fails():
    inputs = [12.0] * (patterns.TRIM_BITS + len(patterns.WEAK))
    table = bench_table(inputs, extra=trim_signals(done_ns=1e6))
    with pytest.raises(BenchError):
        check(table, patterns.WEAK, VDD)


def test_co_simulation_without_ports_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n")
    with pytest.raises(BenchError):
        check_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError):
        check_log(tmp_path / "run.log")


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Simulation executed from .control section\n")
    check_log(log)
