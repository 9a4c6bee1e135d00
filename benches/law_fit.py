"""Square-law fit of core_law: baseline removal, best fit of K A^2 and the largest deviation in dB."""

import math

import numpy as np

from benches import patterns
from benches.bits import strobe_samples
from benches.waves import BenchError, run, supply_voltage, read_table, run_folder


def burst_signals(outputs, schedule):
    """Each burst's output less the mean of its two neighbouring empty bits, with that baseline."""
    signals, baselines = [], []
    for bit, _ in schedule:
        if bit < 1 or bit + 1 >= len(outputs):
            raise BenchError(f"burst bit {bit} has no empty neighbour on each side")
        baseline = 0.5 * (outputs[bit - 1] + outputs[bit + 1])
        signals.append(outputs[bit] - baseline)
        baselines.append(baseline)
    return np.array(signals), np.array(baselines)


def square_law_deviation(amplitudes, signals):
    """Largest distance in dB from the minimax fit of K A^2, and K."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    signals = np.asarray(signals, dtype=float)
    if amplitudes.shape != signals.shape or amplitudes.size < 2:
        raise BenchError("the fit needs one signal per amplitude and at least two of them")
    if np.any(signals <= 0) or np.any(amplitudes <= 0):
        raise BenchError(f"non-positive burst outputs {signals.tolist()}")
    residual = 20 * np.log10(signals / amplitudes**2)
    centre = 0.5 * (residual.max() + residual.min())
    return 0.5 * (residual.max() - residual.min()), 10 ** (centre / 20)


def main():
    vdd = supply_voltage()
    table = read_table(run_folder() / "core.txt")
    outputs, _ = strobe_samples(table, vdd, patterns.law_bits())
    schedule = patterns.law_schedule()
    signals, baselines = burst_signals(outputs, schedule)
    amplitudes = [amplitude for _, amplitude in schedule]
    deviation, gain = square_law_deviation(amplitudes, signals)
    for amplitude, signal in zip(amplitudes, signals):
        error = 20 * math.log10(signal / (gain * amplitude**2))
        print(f"burst {amplitude:5.1f} mV: {1e3 * signal:8.3f} mV, {error:+.2f} dB")
    print(f"deviation_db = {deviation:.3f}")
    print(f"baseline_mv = {1e3 * np.abs(baselines).max():.3f}")
    print(f"weak_burst_mv = {1e3 * signals[amplitudes.index(20.0)]:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "law_fit")
