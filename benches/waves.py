"""Reading ngspice wrdata tables and finding edges."""

import os
import pathlib
import sys

import numpy as np


class BenchError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def supply_voltage():
    """The corner's supply, which signoff gives its benches as SIGNOFF_VDD."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def run(main, name):
    """Runs a bench script's main, turning a BenchError into a message and exit status 1."""
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def read_table(path):
    """A wrdata table written with wr_vecnames and wr_singlescale, as a dict of arrays by vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from error
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise BenchError(f"{path}: header and data do not agree")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: values that are not numbers")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise BenchError(f"no vector {name} in the table") from None


def rising_edges(time, values, threshold):
    """Times at which values cross threshold upwards, interpolated."""
    above = values > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise BenchError(f"{when:.3e} s lies outside the run")
    return float(np.interp(when, time, values))
