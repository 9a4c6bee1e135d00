"""Power-up bench: the receiver from VDD at zero, with RST_N released a set wait after VDD, IBIAS and CLK are
applied, against a start from the settled operating point, at one threshold code trimmed at the corner."""

import concurrent.futures
import os
import pathlib

from benches import patterns
from benches.drift import compile_logic, decode_groups, deck, simulate, trim_result
from benches.stimulus import pulse_source
from benches.trim import ROOT, SEARCH_STOP_NS, environment, logic_link
from benches.waves import BenchError, run, supply_voltage, column, value_at

# the wait that the datasheet gives between power-up and the release of RST_N
RATED_WAIT_NS = 1000

# the settled start releases RST_N as the other receiver benches do
SETTLED_RELEASE_NS = patterns.RESET_RELEASE_NS
RELEASE_TO_BIT0_NS = patterns.BIT0_NS - patterns.RESET_RELEASE_NS

# bias and common-mode nodes read at the release and at the start of bit 0
PROBES = {"vcm": "xrx.vcm", "squarer_p": "xrx.xcore.sqp", "squarer_n": "xrx.xcore.sqn"}


def clock_fall_ns(release_ns):
    """First CLK fall that puts the release as far after a fall as in the other receiver benches."""
    after_fall = patterns.RESET_RELEASE_NS - patterns.FIRST_FALL_NS
    return (release_ns - after_fall) % patterns.CLOCK_PERIOD_NS


def emf_source(release_ns):
    bit0 = release_ns + RELEASE_TO_BIT0_NS
    bursts = []
    for index, millivolts in enumerate(patterns.amplitudes_mv(patterns.POWERUP_PATTERN)):
        window_b = bit0 + (patterns.POWERUP_NULL_BITS + index) * patterns.BIT_NS + patterns.CLOCK_PERIOD_NS
        bursts.append((window_b + patterns.PULSE_AFTER_WINDOW_NS, 1e-3 * millivolts))
    return pulse_source("emf", "emf", bursts)


def stop_ns(release_ns):
    bits = patterns.POWERUP_NULL_BITS + len(patterns.POWERUP_PATTERN)
    return release_ns + RELEASE_TO_BIT0_NS + bits * patterns.BIT_NS + patterns.STOP_AFTER_BIT_NS


def decode_run(env, folder, code, wait_ns):
    """One decode from a settled start (wait_ns None) or from VDD at zero; the table is read from the release on."""
    if wait_ns is None:
        release, supply = SETTLED_RELEASE_NS, ["vdd vdd 0 {vdd}"]
    else:
        release, supply = wait_ns, [f"vdd vdd 0 pwl(0 0 {patterns.POWERUP_RAMP_NS:g}n {{vdd}})"]
    logic = compile_logic(folder, code)
    text = deck(env, None, supply, logic, emf_source(release), stop_ns(release), clock_fall_ns(release), release,
                extra=" ".join(PROBES.values()), title="powerup: receiver at the corner")
    table = simulate(folder, text)
    time = column(table, "time")
    bit0 = 1e-9 * (release + RELEASE_TO_BIT0_NS)
    probes = {}
    for name, vector in PROBES.items():
        values = column(table, vector)
        probes[name] = (value_at(time, values, 1e-9 * release), value_at(time, values, bit0))
    inside = time >= 1e-9 * release
    table = {name: values[inside] for name, values in table.items()}
    result = decode_groups(table, supply_voltage(), [(patterns.POWERUP_NULL_BITS, patterns.POWERUP_PATTERN)],
                           patterns.POWERUP_NULL_BITS)
    result["probes"] = probes
    return result


def workers():
    return max(1, min(len(patterns.POWERUP_WAITS_NS) + 1, len(os.sched_getaffinity(0))))


def main():
    env = environment()
    top = pathlib.Path(env["SIGNOFF_DIR"])
    if RATED_WAIT_NS not in patterns.POWERUP_WAITS_NS:
        raise BenchError(f"the rated wait of {RATED_WAIT_NS} ns is not among the runs")

    # TRIM AT THE CORNER
    trim_folder = top / "trim"
    trim_folder.mkdir(parents=True, exist_ok=True)
    trim_logic = logic_link(trim_folder, "rx_logic")
    table = simulate(trim_folder, deck(env, None, ["vdd vdd 0 {vdd}"], trim_logic, "vemf emf 0 0", SEARCH_STOP_NS,
                                       title="powerup: trim at the corner"))
    code, squarer = trim_result(table, supply_voltage())
    print(f"trim_code = {code}")
    print(f"squarer_code_trim = {squarer}")

    # DECODES
    starts = {"settled": None, **{f"wait_{wait}ns": wait for wait in patterns.POWERUP_WAITS_NS}}
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        futures = {name: pool.submit(decode_run, env, top / name, code, wait) for name, wait in starts.items()}
        results = {name: future.result() for name, future in futures.items()}
    for name, result in results.items():
        print(f"errors_{name} = {result['errors']}")
        print(f"one_margin_{name}_mv = {result['one_margin_mv']:.3f}")
        print(f"zero_margin_{name}_mv = {result['zero_margin_mv']:.3f}")
        print(f"squarer_code_{name} = {result['squarer_code']}")
        for probe, (at_release, at_bit0) in result["probes"].items():
            print(f"{probe}_at_release_{name}_v = {at_release:.3f}")
            print(f"{probe}_at_bit0_{name}_v = {at_bit0:.3f}")

    rated = results[f"wait_{RATED_WAIT_NS}ns"]
    print(f"rated_wait_ns = {RATED_WAIT_NS}")
    print(f"errors = {rated['errors']}")
    print(f"squarer_code_shift = {abs(rated['squarer_code'] - results['settled']['squarer_code'])}")
    return 0


if __name__ == "__main__":
    run(main, "powerup")
