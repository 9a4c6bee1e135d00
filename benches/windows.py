"""Window match of core_windows: the charge of one fixed current in window B against window A."""

from benches.bits import strobe_samples
from benches.waves import BenchError, run, supply_voltage, read_table, run_folder

# bits of the bench: window A alone and both windows, at the middle code and at the offset code
ALONE_MID, BOTH_MID, ALONE_OFFSET, BOTH_OFFSET = 1, 3, 5, 7
BITS = 8


def window_mismatch(samples):
    """Window B's charge less window A's, as a share of window A's, from the four readings."""
    window_a = samples[ALONE_OFFSET] - samples[ALONE_MID]
    difference = samples[BOTH_OFFSET] - samples[BOTH_MID]
    if abs(window_a) < 1e-3:
        raise BenchError(f"the fixed current moved window A by only {1e3 * window_a:.3f} mV")
    # window A integrates crossed, so a reading of both windows is B less A
    return -difference / window_a, window_a


def main():
    vdd = supply_voltage()
    table = read_table(run_folder() / "windows.txt")
    samples, _ = strobe_samples(table, vdd, BITS)
    mismatch, window_a = window_mismatch(samples)
    print("readings_mv: " + " ".join(f"{1e3 * value:.3f}" for value in samples))
    print(f"window_a_mv = {1e3 * window_a:.3f}")
    print(f"window_mismatch_pct = {100 * abs(mismatch):.4f}")
    return 0


if __name__ == "__main__":
    run(main, "windows")
