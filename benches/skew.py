"""Skew bench: the trim search on copies of the netlist with one quad gate or one OTA input device skewed."""

import pathlib
import re

from benches import trim
from benches.waves import BenchError, run, supply_voltage

QUAD_SKEW_V = 5e-3
OTA_SKEW_V = 3e-3

# nominal threshold step, to turn the OTA skew into codes; the dac bench measures the real one
STEP_MV = 2.0

# (subcircuit, device, gate node) of each skewed device; the source sits in series with that gate
QUAD = ("squarer", "xmq1", "gqp")
OTA = ("integrator_ota", "xm1", "inp")


def skewed(netlist, device, volts):
    """The netlist with a source of the given voltage in series with the gate of one device."""
    subckt, name, gate = device
    lines = netlist.splitlines()
    inside = False
    found = False
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        if inside and words and words[0].lower() == name:
            if len(words) < 3 or words[2].lower() != gate:
                raise BenchError(f"{name} in {subckt} does not have its gate on {gate}")
            words[2] = "skewed_gate"
            line = " ".join(words)
            out.append(f"vskew skewed_gate {gate} {volts}")
            found = True
        out.append(line)
    if not found:
        raise BenchError(f"no device {name} in subcircuit {subckt}")
    return "\n".join(out) + "\n"


def null_code(env, vdd, folder, netlist=None):
    table = trim.simulate(env, netlist=netlist, stop_ns=trim.SEARCH_STOP_NS, folder=folder)
    _, trim_code, squarer_code = trim.search_result(table, vdd)
    return max(trim_code - trim.STEP, 0), squarer_code


def main():
    env = trim.environment()
    vdd = supply_voltage()
    top = pathlib.Path(env["SIGNOFF_DIR"])
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    base, base_squarer = null_code(env, vdd, top / "plain")
    results = {}
    for label, device, volts in (("quad", QUAD, QUAD_SKEW_V), ("ota", OTA, OTA_SKEW_V)):
        folder = top / label
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "cells.spice"
        copy.write_text(skewed(netlist, device, volts))
        results[label] = null_code(env, vdd, folder, netlist=copy)
    print(f"null_plain = {base}")
    print(f"squarer_plain = {base_squarer}")
    for label, (code, squarer) in results.items():
        print(f"null_{label} = {code}")
        print(f"squarer_{label} = {squarer}")
    print(f"quad_skew_codes = {abs(results['quad'][0] - base)}")
    expected = 1e3 * OTA_SKEW_V / STEP_MV
    print(f"ota_skew_miss_codes = {abs(abs(results['ota'][0] - base) - expected):.3f}")
    return 0


if __name__ == "__main__":
    run(main, "skew")
