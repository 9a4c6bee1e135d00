"""DAC steps of the dac bench: comparator input at each code, and the largest step between codes."""


import numpy as np

from benches import patterns
from benches.bits import strobe_samples
from benches.waves import BenchError, run, supply_voltage, read_table, run_folder


def steps(levels):
    """Step between each pair of adjacent codes, positive when a higher code lowers the output."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise BenchError("at least two codes are needed")
    return levels[:-1] - levels[1:]


def main():
    vdd = supply_voltage()
    table = read_table(run_folder() / "dac.txt")
    samples, _ = strobe_samples(table, vdd, patterns.DAC_BITS)
    levels = samples[patterns.DAC_FIRST_BIT:patterns.DAC_FIRST_BIT + 32]
    step = 1e3 * steps(levels)
    print("levels_mv: " + " ".join(f"{1e3 * level:.2f}" for level in levels))
    print(f"step_max_mv = {np.abs(step).max():.3f}")
    print(f"step_min_mv = {step.min():.3f}")
    print(f"step_mean_mv = {step.mean():.3f}")
    print(f"span_mv = {1e3 * (levels[0] - levels[-1]):.3f}")
    return 0


if __name__ == "__main__":
    run(main, "dac_steps")
