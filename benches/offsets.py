"""Offsets bench: the squarer null with a bench offset half-way between two codes, and a trimmed part
forced to the squarer code next to its own."""

import os
import pathlib
import re

from benches import trim
from benches.waves import BenchError, run, supply_voltage

# A copy of the trim pool's unit fingers into outp moves the null down by a quarter code a finger,
# because one code moves two fingers from outn to outp. 90 fingers put the null at 9.5 codes.
HALF_CODE_NULL = 9.5
EXTRA_FINGERS = 90
OFFSET_DEVICE = f"xmoffset outp ptrim vdd vdd sg13_lv_pmos w={EXTRA_FINGERS * 0.5:g}u l=2u ng={EXTRA_FINGERS}"

# the forced run replaces the buffers of the logic's squarer code with fixed levels
SQUARER_BUFFER = re.compile(r"^xs([0-5]) sq([0-5]) null([0-5]) vdd 0 sg13g2_buf_1$")


def with_offset(netlist):
    """The netlist with the extra fingers inside the squarer's subcircuit."""
    out, inside, added = [], False, False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "squarer"
        if inside and words and words[0].lower() == ".ends":
            out.append(OFFSET_DEVICE)
            added = True
            inside = False
        out.append(line)
    if not added:
        raise BenchError("no squarer subcircuit in the netlist")
    return "\n".join(out) + "\n"


def forced_body(code, vdd):
    """The trim bench's body with the squarer's code pins held at the given code."""
    body = (trim.ROOT / "benches" / "trim_body.inc").read_text().splitlines()
    out, replaced = [], 0
    for line in body:
        match = SQUARER_BUFFER.match(line.strip())
        if match:
            bit = int(match.group(2))
            out.append(f"vforce{bit} sq{bit} 0 dc {vdd if (code >> bit) & 1 else 0}")
            replaced += 1
        else:
            out.append(line)
    if replaced != 6:
        raise BenchError(f"found {replaced} squarer code buffers in the trim body, not 6")
    return "\n".join(out) + "\n"


def half_code_null(env, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "cells.spice"
    copy.write_text(with_offset(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()))
    table = trim.simulate(env, netlist=copy, stop_ns=trim.SEARCH_STOP_NS, folder=folder)
    done_bit, _, squarer_code = trim.search_result(table, vdd)
    # the run ends just after TRIM_DONE's bit starts, so the last whole bit, long after the null's final code, is read
    records, _ = trim.bit_records(table, vdd, done_bit)
    return squarer_code, records[done_bit - 1]["after_a"]


def trimmed(env, vdd, folder, body=None):
    table = trim.simulate(env, folder=folder, body=body)
    done_bit, trim_code, squarer_code = trim.search_result(table, vdd)
    records, _ = trim.bit_records(table, vdd, trim.bit_starts(table, vdd).size - 1)
    return squarer_code, trim.thresholds(records, done_bit, trim_code)


def main():
    env = trim.environment()
    vdd = supply_voltage()
    top = pathlib.Path(env["SIGNOFF_DIR"])

    code, after_a = half_code_null(env, vdd, top / "half_code")
    print(f"half_code_squarer_code = {code}")
    print(f"half_code_miss_codes = {abs(code - HALF_CODE_NULL):.1f}")
    print(f"half_code_after_window_a_mv = {1e3 * abs(after_a):.3f}")

    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    if corner != "tt":
        return 0
    code, own = trimmed(env, vdd, top / "own")
    folder = top / "forced"
    folder.mkdir(parents=True, exist_ok=True)
    body = folder / "trim_body.inc"
    forced_code = code + 1 if code < 63 else code - 1
    body.write_text(forced_body(forced_code, vdd))
    _, forced = trimmed(env, vdd, folder, body=body)
    print(f"own_squarer_code = {code}")
    print(f"forced_squarer_code = {forced_code}")
    print(f"forced_null_shift_mv = {1e3 * abs(forced['mid'] - own['mid']):.3f}")
    return 0


if __name__ == "__main__":
    run(main, "offsets")
