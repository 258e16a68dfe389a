"""Threshold of a counting channel from a staircase of charges, and the search's trim code."""
import numpy as np

from .waveform import MeasureError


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
