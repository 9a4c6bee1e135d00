"""Bit check of the rx benches: decoded bits against the pattern, comparator margins and the trim result."""

import sys

import numpy as np

from benches import patterns
from benches.bits import strobe_samples
from benches.waves import BenchError, run, supply_voltage, column, read_table, rising_edges, run_folder, value_at

CODE_BITS = 5
NULL_BITS = 6

# nominal feedback capacitance, to turn the integrated weak one into a charge
FEEDBACK_F = 0.3e-12


def logic_word(table, prefix, when, threshold, bits=CODE_BITS):
    word = 0
    for bit in range(bits - 1, -1, -1):
        level = value_at(column(table, "time"), column(table, f"{prefix}{bit}"), when)
        word = 2 * word + (level > threshold)
    return word


def check(table, pattern, vdd):
    """Decoded bits, errors and margins of one rx run; bits count from the first window A after reset."""
    time = column(table, "time")
    half = 0.5 * vdd
    first = patterns.TRIM_BITS
    last = first + len(pattern)
    samples, starts = strobe_samples(table, vdd, last)
    inputs = samples[first:last]
    decided = [int(value_at(time, column(table, "rx_data"), starts[bit + 1]) > half) for bit in range(first, last)]

    expected = patterns.expected_bits(pattern)
    ones = np.array(expected) == 1
    result = {
        "decoded": "".join(str(bit) for bit in decided),
        "expected": "".join(str(bit) for bit in expected),
        "errors": sum(a != b for a, b in zip(decided, expected)),
        "one_margin_mv": 1e3 * float(inputs[ones].min()) if ones.any() else float("nan"),
        "zero_margin_mv": 1e3 * float(-inputs[~ones].max()) if (~ones).any() else float("nan"),
    }
    result["least_margin_mv"] = min(result["one_margin_mv"], result["zero_margin_mv"])
    weak = np.array([symbol == "W" for symbol in pattern])
    if weak.any() and (~ones).any():
        signal = float(inputs[weak].mean() - inputs[~ones].mean())
        result["weak_signal_mv"] = 1e3 * signal
        result["weak_charge_fc"] = 1e15 * signal * FEEDBACK_F

    done = rising_edges(time, column(table, "trim_done"), half)
    if done.size == 0:
        raise BenchError("the trim search never finished")
    result["trim_code"] = logic_word(table, "trim_code", done[0] + 1e-9, half)
    result["trim_range"] = int(value_at(time, column(table, "trim_range"), done[0] + 1e-9) > half)
    result["trim_done_bit"] = int(np.searchsorted(starts, done[0]) - 1)
    result["thr_code"] = logic_word(table, "thr_code", starts[first], half)
    result["squarer_code"] = logic_word(table, "null", starts[first], half, NULL_BITS)
    return result


def check_log(path):
    """A co-simulation that loaded no ports only warns in ngspice, so the bench fails on that warning."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    if "mismatched XSPICE/co-simulator" in path.read_text(errors="replace"):
        raise BenchError(f"the co-simulation loaded no logic ports, see {path}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("weak", "mixed"):
        raise BenchError("usage: python3 -m benches.rx_bits weak|mixed")
    pattern = patterns.WEAK if argv[1] == "weak" else patterns.MIXED
    folder = run_folder()
    check_log(folder / "run.log")
    table = read_table(folder / "rx.txt")
    vdd = supply_voltage()
    result = check(table, pattern, vdd)
    print(f"expected: {result['expected']}")
    print(f"decoded:  {result['decoded']}")
    for name in ("errors", "trim_code", "trim_range", "trim_done_bit", "thr_code", "squarer_code"):
        print(f"{name} = {result[name]}")
    for name in ("one_margin_mv", "zero_margin_mv", "least_margin_mv", "weak_signal_mv", "weak_charge_fc"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    run(lambda: main(sys.argv), "rx_bits")
