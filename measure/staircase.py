"""Threshold of a counting channel from a staircase of charges, and the search's trim code."""
import numpy as np

from .waveform import MeasureError, crossings


def counted(edges, starts, window):
    """For each pulse start, whether a rising edge of the comparator falls within [start, start + window)."""
    edges = np.asarray(edges, dtype=float)
    return [bool(np.any((edges >= start) & (edges < start + window))) for start in starts]


def smallest_counted(charges, hits):
    """Smallest charge that was counted, with the two ends of the staircase made to fail.

    If the lowest step is counted the true threshold lies below the staircase: one step less is
    returned. If nothing is counted the threshold lies above it: one step more is returned.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.size < 2 or len(hits) != charges.size or np.any(np.diff(charges) <= 0):
        raise MeasureError("the staircase needs at least two rising charges and one result each")
    step = charges[1] - charges[0]
    hits = np.asarray(hits, dtype=bool)
    if not np.any(hits):
        return float(charges[-1] + step)
    first = int(np.argmax(hits))
    if first == 0:
        return float(charges[0] - step)
    return float(charges[first])


def monotonic(hits):
    """True when every step above the first counted one is counted too."""
    hits = list(hits)
    if True not in hits:
        return True
    return all(hits[hits.index(True):])


def code(bits):
    """Trim code from its bits, most significant first, each a logic level 0 or 1."""
    value = 0
    for bit in bits:
        if bit not in (0, 1):
            raise MeasureError(f"trim bit {bit!r} is not a logic level")
        value = 2 * value + bit
    return value


def trim_used(value, bits=6):
    """Signed share of the trim range that the search used: -1 at code 0, +1 at the top code."""
    top = 2 ** bits - 1
    if not 0 <= value <= top:
        raise MeasureError(f"code {value} outside 0..{top}")
    middle = top / 2
    return (value - middle) / middle


def quiet_before(time, value, level, moment):
    """Time that value has stayed below level up to moment; 0 when it is above level there."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"t = {moment:g} s lies outside the record")
    if np.interp(moment, time, value) > level:
        return 0.0
    before = time <= moment
    high = np.nonzero(before & (value > level))[0]
    if high.size == 0:
        return float(moment - time[0])
    return float(moment - time[high[-1]])


def trim_step(time, out, difference, level, ramps, codes=63):
    """Trim step from the input difference at which out first rises in each ramp: (top - bottom) / codes."""
    trips = []
    for start, end in ramps:
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no samples in the ramp {start:g} to {end:g} s")
        rises = crossings(time[inside], out[inside], level)
        if rises.size == 0:
            raise MeasureError(f"the step comparator did not trip in the ramp {start:g} to {end:g} s")
        trips.append(float(np.interp(rises[0], time, difference)))
    step = (trips[1] - trips[0]) / codes
    if step <= 0:
        raise MeasureError(f"trim step {step:g} V is not positive: the codes act the wrong way")
    return step
