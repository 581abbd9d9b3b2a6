"""Waveform tables written by ngspice's wrdata."""

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames into {name: array}."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError:
        raise WaveError(f"no waveform table at {path}") from None
    except ValueError as error:
        raise WaveError(f"{path} holds a line that is not numbers: {error}") from None
    if not header or header[0] != "time":
        raise WaveError(f"{path} does not start with a time column header")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path} has {rows.shape[1]} columns under {len(header)} names, or too few rows")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    """The signal at the given times, interpolated."""
    return np.interp(when, time, signal)
