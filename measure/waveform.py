"""Waveforms written by ngspice's wrdata, and the crossings and settling read from them."""
import numpy as np


class MeasureError(RuntimeError):
    """A waveform is missing, malformed or does not show what a measurement needs."""


def load(path, names):
    """Read a wrdata file: columns are (time, value) pairs, one pair for each name, in order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.size == 0 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns, expected {2 * len(names)} for {names}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, direction="rise"):
    """Interpolated times at which value crosses level, rising or falling."""
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(direction)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, moment):
    """Value at a moment, linearly interpolated; the moment must lie inside the record."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"t = {moment:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(moment, time, value))


def settle_time(time, value, start, final, band):
    """Time from start until value last leaves final +- band (0 if it never leaves after start)."""
    if band <= 0:
        raise ValueError("band must be positive")
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"no samples after t = {start:g} s")
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform has not settled by the end of the record")
    return float(time[last + 1] - start)


def load_complex(path, names):
    """Read a wrdata file of an ac analysis: (frequency, real, imaginary) for each name, in order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.size == 0 or data.shape[1] != 3 * len(names):
        raise MeasureError(f"{path}: {data.shape[1] if data.size else 0} columns, expected {3 * len(names)} for {names}")
    freq = data[:, 0]
    return freq, {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index, name in enumerate(names)}


def baseline_excursion(time, value, first, period, count, lead):
    """Largest departure of the baseline within a pulse train from its level before the train,
    signed: the value lead seconds ahead of each pulse against the value lead ahead of the first."""
    if period <= 0 or count < 1 or lead <= 0 or lead >= period:
        raise ValueError("the train needs a positive period, at least one pulse and 0 < lead < period")
    before = at(time, value, first - lead)
    samples = np.array([at(time, value, first + index * period - lead) for index in range(1, count)]
                       + [at(time, value, first + count * period - lead)])
    departures = samples - before
    return float(departures[np.argmax(np.abs(departures))])
