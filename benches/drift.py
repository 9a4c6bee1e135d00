"""Drift bench: trims a mismatch sample at 27 C and 1.2 V, then decodes W 0 W 0 with that code at -40 and
85 C, at the low and then the high supply limit."""

import pathlib
import subprocess

import numpy as np

from benches import patterns
from benches.bits import strobe_samples
from benches.trim import ROOT, SEARCH_STOP_NS, environment, logic_link, ngspice, word
from benches.waves import BenchError, run, column, read_table, rising_edges, value_at

TRIM_TEMP = 27
TRIM_VDD = 1.2
TEMPS = {"cold": -40, "hot": 85}
LOW_VDD, HIGH_VDD = 1.08, 1.32
VECTORS = ("bitclk rx_data strobe rst_sync cmp_p cmp_n trim_done null5 null4 null3 null2 null1 null0 "
           "trim_code4 trim_code3 trim_code2 trim_code1 trim_code0")


def supply_lines(stepped):
    if not stepped:
        return [f"vdd vdd 0 {TRIM_VDD}"]
    start, end = patterns.DRIFT_SUPPLY_STEP_NS
    return [f"vdd vdd 0 pwl(0 {LOW_VDD} {start}n {LOW_VDD} {end}n {HIGH_VDD})"]


def deck(env, temp, supply, logic, emf, stop_ns, clock_fall_ns=2.0, release_ns=13.0, extra="", title=None):
    """Receiver deck around the given supply lines; temp None keeps the corner's own temperature."""
    saved = VECTORS.replace("strobe", "xrx.strobe").replace("cmp_p cmp_n", "xrx.outp xrx.outn")
    return "\n".join([
        title or f"drift: receiver at {temp} C",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        *([f".temp {temp}"] if temp is not None else []),
        f".include {ROOT / 'spice' / 'core.spice'}",
        f".include {ROOT / 'spice' / 'rx.spice'}",
        *supply,
        f"vclk clk_drive 0 pulse({{vdd}} 0 {clock_fall_ns:g}n 80p 80p 5.92n 25n)",
        "rclk clk_drive clk 50",
        f"vrst rst_drive 0 pwl(0 0 {release_ns:g}n 0 {release_ns + 0.1:g}n {{vdd}})",
        "rrst rst_drive rst_n 1k",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=50p",
        f".include {ROOT / 'benches' / 'rx_top.inc'}",
        emf,
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {saved} {extra}".rstrip(),
        f"tran 0.2n {stop_ns:g}n 0 1n",
        "let strobe = v(xrx.strobe)",
        "let cmp_p = v(xrx.outp)",
        "let cmp_n = v(xrx.outn)",
        f"wrdata drift.txt {VECTORS} {extra}".rstrip(),
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "drift", text)
    return read_table(folder / "drift.txt")


def compile_logic(folder, code):
    """The drift logic with its trim register at the given code, compiled into the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "drift_logic.vvp"
    sources = [ROOT / "benches" / "drift_logic.sv", ROOT / "rtl" / "trim_sar.sv"]
    done = subprocess.run(["iverilog", "-g2012", f"-DTHR_CODE=5'd{code}", "-o", str(target), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return target.name


def trim_result(table, vdd):
    time = column(table, "time")
    done = rising_edges(time, column(table, "trim_done"), 0.5 * vdd)
    if done.size == 0:
        raise BenchError("the trim search never finished")
    code = word(table, [f"trim_code{bit}" for bit in range(4, -1, -1)], done[0] + 1e-9, vdd)
    squarer = word(table, [f"null{bit}" for bit in range(5, -1, -1)], done[0] + 1e-9, vdd)
    return code, squarer


def decode_groups(table, vdd, groups, null_bits):
    """Errors and least margins over groups of (first bit, pattern), and the squarer code after the null."""
    last = max(first + len(pattern) for first, pattern in groups)
    samples, starts = strobe_samples(table, vdd, last)
    time = column(table, "time")
    result = {"errors": 0, "one_margin_mv": np.inf, "zero_margin_mv": np.inf}
    for first, pattern in groups:
        for offset, bit in enumerate(patterns.expected_bits(pattern)):
            index = first + offset
            decided = int(value_at(time, column(table, "rx_data"), starts[index + 1]) > 0.5 * vdd)
            result["errors"] += decided != bit
            if bit:
                result["one_margin_mv"] = min(result["one_margin_mv"], 1e3 * samples[index])
            else:
                result["zero_margin_mv"] = min(result["zero_margin_mv"], -1e3 * samples[index])
    when = starts[null_bits] + 1e-9
    result["squarer_code"] = word(table, [f"null{bit}" for bit in range(5, -1, -1)], when, vdd)
    return result


def decode(table):
    """Errors and least margins of the two W 0 W 0 groups, and the squarer code after the null."""
    groups = [(first, patterns.DRIFT_PATTERN) for first in (patterns.DRIFT_LOW_FIRST, patterns.DRIFT_HIGH_FIRST)]
    return decode_groups(table, LOW_VDD, groups, patterns.DRIFT_NULL_BITS)


def main():
    env = environment()
    top = pathlib.Path(env["SIGNOFF_DIR"])
    emf_zero = "vemf emf 0 0"
    trim_folder = top / "trim"
    trim_folder.mkdir(parents=True, exist_ok=True)
    trim_logic = logic_link(trim_folder, "rx_logic")
    table = simulate(trim_folder, deck(env, TRIM_TEMP, supply_lines(False), trim_logic, emf_zero, SEARCH_STOP_NS))
    code, squarer = trim_result(table, TRIM_VDD)
    print(f"trim_code = {code}")
    print(f"squarer_code_trim = {squarer}")
    emf = f".include {ROOT / 'benches' / 'stim' / 'drift_emf.inc'}"
    stop = patterns.BIT0_NS + patterns.DRIFT_BITS * patterns.BIT_NS + patterns.STOP_AFTER_BIT_NS
    least = {}
    errors = 0
    for name, temp in TEMPS.items():
        folder = top / name
        logic = compile_logic(folder, code)
        result = decode(simulate(folder, deck(env, temp, supply_lines(True), logic, emf, stop)))
        errors += result["errors"]
        print(f"errors_{name} = {result['errors']}")
        print(f"one_margin_{name}_mv = {result['one_margin_mv']:.3f}")
        print(f"zero_margin_{name}_mv = {result['zero_margin_mv']:.3f}")
        print(f"squarer_code_{name} = {result['squarer_code']}")
        least[name] = min(result["one_margin_mv"], result["zero_margin_mv"])
    print(f"errors = {errors}")
    print(f"least_margin_mv = {min(least.values()):.3f}")
    return 0


if __name__ == "__main__":
    run(main, "drift")
