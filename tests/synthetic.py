"""Synthetic wrdata tables with known bits, for the measurement tests."""

import numpy as np

from benches import patterns

VDD = 1.2
STEP_NS = 0.1


def bench_table(inputs_mv, decisions=None, bits_before=0, extra=None):
    """Logic waveforms of a run whose bit n has comparator input inputs_mv[n] at its strobe.

    RX_DATA follows the sign of the input unless decisions are given. Bit starts follow the bench
    timing of the patterns module, and the phase block leaves reset one bit before bit 0.
    """
    bits = len(inputs_mv)
    stop = patterns.BIT0_NS + (bits + 1) * patterns.BIT_NS + 5
    time = np.arange(0.0, stop, STEP_NS)
    bitclk = np.zeros_like(time)
    strobe = np.zeros_like(time)
    difference = np.zeros_like(time)
    rx_data = np.zeros_like(time)
    rst_sync = np.where(time > patterns.BIT0_NS - 20, VDD, 0.0)
    if decisions is None:
        decisions = [int(value > 0) for value in inputs_mv]
    for bit in range(bits + 1):
        start = patterns.BIT0_NS + bit * patterns.BIT_NS
        bitclk[(time >= start) & (time < start + patterns.WINDOW_NS)] = VDD
    for bit, (value, decision) in enumerate(zip(inputs_mv, decisions)):
        start = patterns.BIT0_NS + bit * patterns.BIT_NS
        strobe_at = start + patterns.BIT_NS / 2 + patterns.WINDOW_NS + 0.4
        strobe[(time >= strobe_at) & (time < start + patterns.BIT_NS + 0.1)] = VDD
        window = (time >= start + patterns.BIT_NS / 2) & (time < start + patterns.BIT_NS)
        difference[window] = 1e-3 * value
        rx_data[time >= strobe_at + 1] = VDD * decision
    table = {
        "time": 1e-9 * time,
        "bitclk": bitclk,
        "strobe": strobe,
        "rst_sync": rst_sync,
        "cmp_p": 0.65 + 0.5 * difference,
        "cmp_n": 0.65 - 0.5 * difference,
        "rx_data": rx_data,
    }
    for name, values in (extra or {}).items():
        table[name] = values(1e-9 * time) if callable(values) else np.full_like(time, values)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
