"""Pulse response figures: gain, peaking time and the lowest point of a negative-going output."""
import numpy as np

from .waveform import MeasureError, at


def peak(time, value, start, window):
    """Largest value in [start, start + window] and its time, refined by a parabola through the top samples."""
    inside = np.nonzero((time >= start) & (time <= start + window))[0]
    if inside.size < 3:
        raise MeasureError(f"fewer than three samples in {window:g} s after {start:g} s")
    k = inside[np.argmax(value[inside])]
    if k in (inside[0], inside[-1]):
        raise MeasureError(f"the peak after {start:g} s lies at the edge of its window")
    t = time[k - 1:k + 2]
    v = value[k - 1:k + 2]
    curve = np.polyfit(t - t[1], v, 2)
    if curve[0] >= 0:
        return float(v[1]), float(t[1])
    top = -curve[1] / (2 * curve[0])
    return float(np.polyval(curve, top)), float(t[1] + top)


def pulse_gain(time, value, start, charge_fc, window=80e-9, before=5e-9):
    """Gain in mV/fC (peak above the level just before the pulse, over the charge) and peaking time in ns."""
    if charge_fc == 0:
        raise ValueError("charge must not be zero")
    base = at(time, value, start - before)
    top, when = peak(time, value, start, window)
    return (top - base) / charge_fc * 1e3, (when - start) * 1e9


def lowest(time, value, start, window):
    inside = (time >= start) & (time <= start + window)
    if not np.any(inside):
        raise MeasureError(f"no samples in {window:g} s after {start:g} s")
    return float(np.min(value[inside]))
