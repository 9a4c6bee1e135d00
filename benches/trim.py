"""Trim bench: runs the product's search in ngspice, then measures the threshold at the null and at the span's ends."""

import os
import pathlib
import subprocess


from benches.bits import strobe_samples
from benches.waves import BenchError, run, supply_voltage, column, read_table, value_at

STEP = 3
TEST_ZERO = 64
BITS = 35
ROOT = pathlib.Path(__file__).resolve().parent.parent


def word(table, names, when, vdd):
    value = 0
    for name in names:
        value = 2 * value + (value_at(column(table, "time"), column(table, name), when) > 0.5 * vdd)
    return value


def bit_records(table, vdd, bits):
    """Per bit: comparator input at the strobe, decision, DAC code, rounding unit and test code."""
    samples, starts = strobe_samples(table, vdd, bits)
    code_names = [f"code{bit}" for bit in range(4, -1, -1)]
    test_names = [f"test{bit}" for bit in range(6, -1, -1)]
    records = []
    for bit in range(bits):
        window_b = starts[bit] + 0.5 * (starts[bit + 1] - starts[bit])
        records.append({
            "v": samples[bit],
            "decision": int(value_at(column(table, "time"), column(table, "rx_data"), starts[bit + 1]) > 0.5 * vdd),
            "code": word(table, code_names, window_b, vdd),
            "round": word(table, ["round"], window_b, vdd),
            "test": word(table, test_names, window_b, vdd),
        })
    return records


def trip_point(pairs):
    """Comparator input at which the decision flips, from (input, decision) pairs, and the width of any overlap."""
    zeros = [v for v, decision in pairs if decision == 0]
    ones = [v for v, decision in pairs if decision == 1]
    if not zeros or not ones:
        raise BenchError("the test current never flipped the decision at the null")
    highest_zero, lowest_one = max(zeros), min(ones)
    return 0.5 * (highest_zero + lowest_one), max(0.0, highest_zero - lowest_one)


def thresholds(records, trim_code):
    """Threshold at the comparator input, in volts, of the null, mid, end and trimmed codes."""
    flips = [r for r in records if r["test"] != TEST_ZERO and r["round"] == 0]
    if not flips:
        raise BenchError("no test-current bits")
    null_code = flips[0]["code"]
    if any(r["code"] != null_code for r in flips):
        raise BenchError("the DAC code moved during the test-current search")
    trip, overlap = trip_point([(r["v"], r["decision"]) for r in flips])
    levels = {}
    for r in records:
        if r["test"] == TEST_ZERO and r["round"] == 0:
            levels[r["code"]] = r["v"]
    wanted = {"null": null_code, "mid": 16, "low": 0, "high": 31, "trimmed": trim_code}
    missing = [name for name, code in wanted.items() if code not in levels]
    if missing:
        raise BenchError(f"no rest bit at the {', '.join(missing)} code")
    result = {name: trip - levels[code] for name, code in wanted.items()}
    result["null_code"] = null_code
    result["trip"] = trip
    result["overlap"] = overlap
    return result


def figures(found):
    return {
        "error_after_mv": 1e3 * abs(found["null"]),
        "offset_before_mv": 1e3 * found["mid"],
        "room_below_mv": 1e3 * (found["null"] - found["low"]),
        "room_above_mv": 1e3 * (found["high"] - found["trimmed"]),
    }


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def simulate(env):
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    logic = ROOT / "build" / "logic" / "trim_bench.vvp"
    if not logic.is_file():
        raise BenchError(f"{logic} is missing; run make logic")
    deck = "\n".join([
        "trim: product search and threshold measurement",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'core.spice'}",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=50p",
        f".include {ROOT / 'benches' / 'trim_body.inc'}",
        ".end",
        "",
    ])
    (folder / "trim.sp").write_text(deck)
    with (folder / "trim.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "trim.log").read_text(errors="replace")
    if done.returncode != 0 or "rror" in text:
        raise BenchError(f"ngspice failed, see {folder / 'trim.log'}")
    return read_table(folder / "trim.txt")


def main():
    env = environment()
    vdd = supply_voltage()
    table = simulate(env)
    records = bit_records(table, vdd, BITS)
    trim_code = word(table, [f"trim_code{bit}" for bit in range(4, -1, -1)], column(table, "time")[-1], vdd)
    found = thresholds(records, trim_code)
    for record_index, record in enumerate(records):
        print(f"bit {record_index:2d}: code {record['code']:2d} round {record['round']} test {record['test']:3d}"
              f" input {1e3 * record['v']:+8.3f} mV decision {record['decision']}")
    print(f"null_code = {found['null_code']}")
    print(f"trim_code = {trim_code}")
    print(f"trip_mv = {1e3 * found['trip']:.3f}")
    print(f"overlap_mv = {1e3 * found['overlap']:.3f}")
    for name, value in figures(found).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "trim")
