"""Per-bit samples of the comparator input, shared by the core_law, dac and trim checks."""

import numpy as np

from benches.waves import BenchError, column, rising_edges, value_at


def bit_starts(table, vdd):
    """BITCLK rising edges after the phase block leaves reset: the start of bit 0, 1, 2 and so on."""
    time = column(table, "time")
    released = rising_edges(time, column(table, "rst_sync"), 0.5 * vdd)
    if released.size == 0:
        raise BenchError("the phase block never left reset")
    starts = rising_edges(time, column(table, "bitclk"), 0.5 * vdd)
    return starts[starts > released[0]]


def strobe_samples(table, vdd, bits):
    """Differential comparator input at the strobe of each bit, in volts."""
    time = column(table, "time")
    starts = bit_starts(table, vdd)
    if starts.size < bits + 1:
        raise BenchError(f"only {starts.size} bit starts after reset, {bits + 1} needed")
    strobes = rising_edges(time, column(table, "strobe"), 0.5 * vdd)
    difference = column(table, "cmp_p") - column(table, "cmp_n")
    samples = []
    for bit in range(bits):
        inside = strobes[(strobes > starts[bit]) & (strobes < starts[bit + 1])]
        if inside.size != 1:
            raise BenchError(f"bit {bit} has {inside.size} strobes")
        samples.append(value_at(time, difference, inside[0]))
    return np.array(samples), starts
