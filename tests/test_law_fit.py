import math

import numpy as np
import pytest

from benches import patterns
from benches.law_fit import burst_signals, square_law_deviation
from benches.waves import BenchError

AMPLITUDES = np.array(patterns.LAW_BURSTS_MV)


def outputs_with_baseline(signals, baseline):
    outputs = np.full(patterns.law_bits(), baseline)
    for (bit, _), signal in zip(patterns.law_schedule(), signals):
        outputs[bit] += signal
    return outputs


def test_exact_square_law_plus_baseline_has_no_deviation():
    signals = 0.01 * AMPLITUDES**2
    outputs = outputs_with_baseline(signals, baseline=0.3)
    found, baselines = burst_signals(outputs, patterns.law_schedule())
    deviation, gain = square_law_deviation(AMPLITUDES, found)
    assert deviation == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.01)
    assert baselines == pytest.approx(0.3)


def test_baseline_left_in_shows_as_deviation():
    signals = 0.01 * AMPLITUDES**2
    raw = outputs_with_baseline(signals, baseline=0.3)[[bit for bit, _ in patterns.law_schedule()]]
    deviation, _ = square_law_deviation(AMPLITUDES, raw)
    assert deviation > 1.0


def test_one_burst_doubled_is_half_of_six_db():
    signals = 0.01 * AMPLITUDES**2
    signals[2] *= 2
    deviation, _ = square_law_deviation(AMPLITUDES, signals)
    assert deviation == pytest.approx(20 * math.log10(2) / 2, rel=1e-6)


def test_linear_law_is_far_off():
    deviation, _ = square_law_deviation(AMPLITUDES, AMPLITUDES)
    assert deviation == pytest.approx(10 * math.log10(80 / 8), rel=1e-6)


def test_sloped_baseline_is_removed():
    signals = 0.02 * AMPLITUDES**2
    outputs = outputs_with_baseline(signals, baseline=0.0) + 0.05 * np.arange(patterns.law_bits())
    found, _ = burst_signals(outputs, patterns.law_schedule())
    assert found == pytest.approx(signals)


def test_negative_burst_fails():
    signals = 0.01 * AMPLITUDES**2
    signals[0] = -signals[0]
    with pytest.raises(BenchError):
        square_law_deviation(AMPLITUDES, signals)


def test_mismatched_lengths_fail():
    with pytest.raises(BenchError):
        square_law_deviation(AMPLITUDES, AMPLITUDES[:-1])


def test_burst_at_the_edge_fails():
    with pytest.raises(BenchError):
        burst_signals(np.zeros(3), [(0, 8.0)])
