"""Where a response stops growing in proportion to its input."""
import numpy as np

from .waveform import MeasureError, at


def responses(time, value, starts, delay, window, before=5e-9):
    """For each pulse: the value `delay` after its start and its area over `window`, both against
    the value `before` its start; in mV and mV ns."""
    climbs, areas = [], []
    for start in starts:
        rest = at(time, value, start - before)
        end = start + window
        at(time, value, end)
        inside = (time > start) & (time < end)
        t = np.concatenate(([start], time[inside], [end]))
        v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, end)])) - rest
        climbs.append((at(time, value, start + delay) - rest) * 1e3)
        areas.append(float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t))) * 1e12)
    return np.array(climbs), np.array(areas)


def pulse_peaks(time, value, starts, window, before=5e-9):
    """Largest rise of value over its level `before` each start, within `window`, in mV."""
    peaks = []
    for start in starts:
        rest = at(time, value, start - before)
        at(time, value, start + window)
        inside = (time >= start) & (time <= start + window)
        peaks.append((float(np.max(value[inside])) - rest) * 1e3)
    return np.array(peaks)


def linear_limit(charges, values, small, drop=0.2, agree=0.03):
    """Charge at which values fall `drop` below the line through the small charges.

    charges must rise; the first `small` of them set the slope, and must agree within `agree`.
    Between samples the ratio to the line is interpolated linearly in charge. Returns the
    charge and the slope (value a unit charge).
    """
    charges = np.asarray(charges, dtype=float)
    values = np.asarray(values, dtype=float)
    if charges.shape != values.shape or charges.ndim != 1 or charges.size < small + 1 or small < 1:
        raise MeasureError(f"{charges.size} charges against {values.size} values, {small} small ones")
    if not np.all(np.isfinite(values)) or np.any(charges <= 0) or np.any(np.diff(charges) <= 0):
        raise MeasureError(f"charges {charges.tolist()} must be positive and rising, values finite")
    per_charge = values[:small] / charges[:small]
    slope = float(np.mean(per_charge))
    if slope <= 0 or np.ptp(per_charge) > agree * abs(slope):
        raise MeasureError(f"the small charges do not set one slope: {per_charge.tolist()}")
    ratio = values / (slope * charges)
    below = np.nonzero(ratio < 1 - drop)[0]
    if below.size == 0:
        raise MeasureError(f"the response stays within {drop:.0%} of its line up to {charges[-1]:g}")
    k = below[0]
    if k < small:
        raise MeasureError(f"a small charge ({charges[k]:g}) already falls below the line")
    q0, q1, r0, r1 = charges[k - 1], charges[k], ratio[k - 1], ratio[k]
    return float(q0 + (1 - drop - r0) * (q1 - q0) / (r1 - r0)), slope
