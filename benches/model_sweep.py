"""Model records too long for CI: a fine amplitude sweep and counted bit errors, from one model bench run."""

import pathlib
import re
import sys

import numpy as np

from benches.model import WORST_TRIM_ERROR_V, build_chain
from benches.waves import BenchError, run
from model import chain

SWEEP_MV = np.arange(2.0, 1000.5, 1.0)
COUNT_BITS = 1_000_000
COUNT_MV = (10.0, 20.0, 30.0, 50.0)
SEED = 20261223


def counted_rates(model, amplitude, trim_error, generator):
    """Zeros read as ones and ones read as zeros among COUNT_BITS of each, with Gaussian noise drawn at the
    model's sigma (.noise estimates)."""
    threshold = model.threshold - abs(trim_error)
    zeros = generator.normal(0.0, model.zero_sigma, COUNT_BITS) > threshold
    ones = model.reading(amplitude) - abs(trim_error) + generator.normal(0.0, model.one_sigma(amplitude),
                                                                          COUNT_BITS) < model.threshold
    return zeros.mean(), ones.mean()


def supply(folder):
    """The corner's supply, from the header of the run."""
    header = folder / "header.spice"
    found = re.findall(r"^\.param vdd=(\S+)$", header.read_text() if header.is_file() else "", flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{header} sets no single supply")
    return float(found[0])


def main(argv):
    if len(argv) != 2:
        raise BenchError("usage: python3 -m benches.model_sweep RUN_FOLDER")
    folder = pathlib.Path(argv[1])
    model, _ = build_chain(None, folder, supply(folder))

    rows = [(millivolts, model.reading(1e-3 * millivolts), model.bit_error_rate(1e-3 * millivolts, 0.0),
             model.bit_error_rate(1e-3 * millivolts, WORST_TRIM_ERROR_V)) for millivolts in SWEEP_MV]
    np.savetxt(folder / "model_sweep.csv", np.array(rows), delimiter=",", comments="",
               header="amplitude_mv,reading_v,ber_centred_trim,ber_worst_trim")
    linear = [millivolts for millivolts in SWEEP_MV if model.linear_reading(1e-3 * millivolts) <= chain.LINEAR_SWING_V]
    print(f"sweep of {SWEEP_MV.size} amplitudes, 1 mV apart; linear swing up to {max(linear):.0f} mV")
    for trim_error, name in ((0.0, "centred trim"), (WORST_TRIM_ERROR_V, "1.5 mV trim error")):
        least = chain.least_amplitude(model, 1e-3, trim_error, 1e-3 * SWEEP_MV)
        text = "none" if least is None else f"{1e3 * least:.0f} mV"
        print(f"{name}: least amplitude for a bit error rate of 1e-3: {text}")

    generator = np.random.default_rng(SEED)
    print(f"counted over {COUNT_BITS} zeros and {COUNT_BITS} ones a point (seed {SEED}), against the Gaussian tails")
    for millivolts in COUNT_MV:
        for trim_error in (0.0, WORST_TRIM_ERROR_V):
            zero, one = counted_rates(model, 1e-3 * millivolts, trim_error, generator)
            expected = model.error_rates(1e-3 * millivolts, trim_error)
            print(f"{millivolts:4.0f} mV, trim error {1e3 * trim_error:.1f} mV: zeros {zero:.3e} "
                  f"(tail {expected[0]:.3e}), ones {one:.3e} (tail {expected[1]:.3e})")
    return 0


if __name__ == "__main__":
    run(lambda: main(sys.argv), "model_sweep")
