"""Trim bench: runs the product's search in ngspice, then measures the threshold at the null and at the span's ends."""

import os
import pathlib
import subprocess

from benches import patterns
from benches.bits import bit_starts, strobe_samples
from benches.waves import BenchError, run, supply_voltage, column, read_table, rising_edges, value_at

STEP = 3
TEST_ZERO = 64
ROOT = pathlib.Path(__file__).resolve().parent.parent

# BIT SCHEDULE
# counted from the bit in which TRIM_DONE rises; see the tester in benches/trim_bench.sv
TRIMMED = 1
FLIPS = range(3, 9)
NULL = 3
MID, LOW, HIGH = 9, 10, 11
AFTER_DONE = 12

# the integrator output is read this long after the bit starts, once window A has closed
AFTER_WINDOW_A_NS = 24.0

# RUN LENGTH
# The tester's sequence ends with bit 22, whose decision is read at the start of bit 23. TRIM_DONE rises at
# the start of bit 11, and the trim code is read 1 ns later.
STOP_NS = patterns.BIT0_NS + 23 * patterns.BIT_NS + patterns.STOP_AFTER_BIT_NS
SEARCH_STOP_NS = patterns.BIT0_NS + 11 * patterns.BIT_NS + 1 + patterns.STOP_AFTER_BIT_NS

VECTORS = ("bitclk strobe rst_sync cmp_p cmp_n rx_data code4 code3 code2 code1 code0 round "
           "null5 null4 null3 null2 null1 null0 test6 test5 test4 test3 test2 test1 test0 "
           "trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_done")


def word(table, names, when, vdd):
    value = 0
    for name in names:
        value = 2 * value + (value_at(column(table, "time"), column(table, name), when) > 0.5 * vdd)
    return value


def bit_records(table, vdd, bits):
    """Per bit: comparator input at the strobe and after window A, decision, DAC code, rounding unit and test code."""
    samples, starts = strobe_samples(table, vdd, bits)
    time = column(table, "time")
    difference = column(table, "cmp_p") - column(table, "cmp_n")
    code_names = [f"code{bit}" for bit in range(4, -1, -1)]
    test_names = [f"test{bit}" for bit in range(6, -1, -1)]
    records = []
    for bit in range(bits):
        window_b = starts[bit] + 0.5 * (starts[bit + 1] - starts[bit])
        records.append({
            "v": samples[bit],
            "after_a": value_at(time, difference, starts[bit] + 1e-9 * AFTER_WINDOW_A_NS),
            "decision": int(value_at(time, column(table, "rx_data"), starts[bit + 1]) > 0.5 * vdd),
            "code": word(table, code_names, window_b, vdd),
            "round": word(table, ["round"], window_b, vdd),
            "test": word(table, test_names, window_b, vdd),
        })
    return records, starts


def trip_point(pairs):
    """Comparator input at which the decision flips, from (input, decision) pairs, and the width of any overlap."""
    zeros = [v for v, decision in pairs if decision == 0]
    ones = [v for v, decision in pairs if decision == 1]
    if not zeros or not ones:
        raise BenchError("the test current never flipped the decision at the null")
    highest_zero, lowest_one = max(zeros), min(ones)
    return 0.5 * (highest_zero + lowest_one), max(0.0, highest_zero - lowest_one)


def expect_code(record, code, what):
    if record["code"] != code or record["round"] != 0:
        raise BenchError(f"the {what} bit has DAC code {record['code']} and rounding {record['round']}, "
                         f"not code {code} without rounding")


def thresholds(records, done_bit, trim_code):
    """Threshold at the comparator input, in volts, of the null, mid, end and trimmed codes."""
    if done_bit + AFTER_DONE > len(records):
        raise BenchError(f"the run ends {done_bit + AFTER_DONE - len(records)} bits before the tester's sequence")
    null_code = max(trim_code - STEP, 0)
    at = {name: records[done_bit + offset] for name, offset in
          (("trimmed", TRIMMED), ("null", NULL), ("mid", MID), ("low", LOW), ("high", HIGH))}
    flips = [records[done_bit + offset] for offset in FLIPS]
    for record in flips:
        expect_code(record, null_code, "test-current")
    for name, code in (("trimmed", trim_code), ("null", null_code), ("mid", 16), ("low", 0), ("high", 31)):
        expect_code(at[name], code, name)
        if at[name]["test"] != TEST_ZERO:
            raise BenchError(f"the {name} bit carries test code {at[name]['test']}")
    trip, overlap = trip_point([(r["v"], r["decision"]) for r in flips])
    result = {name: trip - record["v"] for name, record in at.items()}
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


def logic_link(folder, name):
    """A lowercase link to the compiled logic in the run folder, because ngspice lowercases a d_cosim path."""
    logic = ROOT / "build" / "logic" / f"{name}.vvp"
    if not logic.is_file():
        raise BenchError(f"{logic} is missing; run make logic")
    link = folder / f"{name.lower()}.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(logic)
    return link.name


def check_log(path):
    text = path.read_text(errors="replace")
    if "mismatched XSPICE/co-simulator" in text:
        raise BenchError(f"the co-simulation loaded no logic ports, see {path}")
    if "rror" in text:
        raise BenchError(f"ngspice failed, see {path}")


def control(stop_ns, max_step_ns=1.0):
    # ngspice runs a deck with XSPICE devices at trtol 1 whatever .option says. A looser set xtrtol moved the
    # squarer null and the threshold figures, so the deck keeps the default.
    saved = VECTORS.replace("cmp_p cmp_n", "outp outn")
    return "\n".join([
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {saved}",
        f"tran 0.2n {stop_ns:g}n 0 {max_step_ns:g}n",
        "let cmp_p = v(outp)",
        "let cmp_n = v(outn)",
        f"wrdata trim.txt {VECTORS}",
        ".endc",
    ])


def simulate(env, netlist=None, stop_ns=STOP_NS, folder=None, body=None):
    """Runs the trim deck on the given netlist (the corner's own by default) and body (benches/trim_body.inc
    by default) and returns its table.

    The trapezoidal method takes about a quarter fewer timepoints than gear here and gave the same bit
    readings within 0.02 mV at tt; a run it cannot finish is repeated with gear, and a run that gear cannot
    finish either with the trapezoidal method at a 0.5 ns step limit (mismatch sample 3 stopped at the end of a
    DUMP in both of the first two).
    """
    folder = pathlib.Path(folder or env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return run_deck(env, netlist, stop_ns, folder, "trap", body)
    except BenchError as error:
        print(f"trapezoidal run failed ({error}), repeated with gear")
    try:
        return run_deck(env, netlist, stop_ns, folder, "gear", body)
    except BenchError as error:
        print(f"gear run failed ({error}), repeated with the trapezoidal method at a 0.5 ns step limit")
        return run_deck(env, netlist, stop_ns, folder, "trap", body, max_step_ns=0.5)


def run_deck(env, netlist, stop_ns, folder, method, body=None, max_step_ns=1.0):
    logic = logic_link(folder, "trim_bench")
    deck = "\n".join([
        "trim: product search and threshold measurement",
        f".include {env['SIGNOFF_HEADER']}",
        f".option method={method}",
        f".include {netlist or env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'core.spice'}",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=50p",
        f".include {body or ROOT / 'benches' / 'trim_body.inc'}",
        control(stop_ns, max_step_ns),
        ".end",
        "",
    ])
    ngspice(folder, "trim", deck)
    return read_table(folder / "trim.txt")


def ngspice(folder, name, deck):
    """Writes NAME.sp in the folder, runs it in batch mode, and fails on any error in NAME.log."""
    (folder / f"{name}.sp").write_text(deck)
    with (folder / f"{name}.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed, see {folder / f'{name}.log'}")
    check_log(folder / f"{name}.log")


def search_result(table, vdd):
    """Bit of TRIM_DONE, the trimmed code, and the squarer's null code at that bit."""
    time = column(table, "time")
    done = rising_edges(time, column(table, "trim_done"), 0.5 * vdd)
    if done.size == 0:
        raise BenchError("the trim search never finished")
    starts = bit_starts(table, vdd)
    done_bit = int(starts.searchsorted(done[0]) - 1)
    trim_code = word(table, [f"trim_code{bit}" for bit in range(4, -1, -1)], done[0] + 1e-9, vdd)
    squarer_code = word(table, [f"null{bit}" for bit in range(5, -1, -1)], done[0] + 1e-9, vdd)
    return done_bit, trim_code, squarer_code


def main():
    env = environment()
    vdd = supply_voltage()
    table = simulate(env)
    done_bit, trim_code, squarer_code = search_result(table, vdd)
    records, _ = bit_records(table, vdd, bit_starts(table, vdd).size - 1)
    found = thresholds(records, done_bit, trim_code)
    for index, record in enumerate(records):
        print(f"bit {index:2d}: code {record['code']:2d} round {record['round']} test {record['test']:3d}"
              f" after A {1e3 * record['after_a']:+8.3f} mV input {1e3 * record['v']:+8.3f} mV"
              f" decision {record['decision']}")
    print(f"squarer_code = {squarer_code}")
    print(f"trim_done_bit = {done_bit}")
    print(f"null_code = {found['null_code']}")
    print(f"trim_code = {trim_code}")
    print(f"trip_mv = {1e3 * found['trip']:.3f}")
    print(f"overlap_mv = {1e3 * found['overlap']:.3f}")
    print(f"after_window_a_mv = {1e3 * records[done_bit + TRIMMED]['after_a']:.3f}")
    for name, value in figures(found).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    run(main, "trim")
