"""Counting errors of the channel: comparator edges against the pulses sent."""
import numpy as np


def count_errors(edges, slots):
    """Sum over slots of |edges in the slot - expected|, plus every edge in no slot.

    slots: (start, end, expected) with start <= t < end; slots must not overlap.
    """
    edges = np.asarray(edges, dtype=float)
    ordered = sorted(slots)
    for (start, end, _), (next_start, _, _) in zip(ordered, ordered[1:]):
        if next_start < end:
            raise ValueError(f"slots overlap at {next_start:g} s")
    errors, claimed = 0, np.zeros(edges.shape, dtype=bool)
    for start, end, expected in ordered:
        if end <= start or expected < 0:
            raise ValueError(f"bad slot ({start:g}, {end:g}, {expected})")
        inside = (edges >= start) & (edges < end)
        claimed |= inside
        errors += abs(int(np.count_nonzero(inside)) - int(expected))
    return errors + int(np.count_nonzero(~claimed))


def train_slots(first, period, count, expected=1, skip=()):
    """Slots of a pulse train: each from its pulse's start for one period; skipped pulses expect 0."""
    return [(first + k * period, first + (k + 1) * period, 0 if k in skip else expected) for k in range(count)]


def decode_count(levels, vdd):
    """The count from its bits' levels in volts, most significant first.

    A level between vdd/3 and 2 vdd/3 (the logic's undefined band) is no bit and fails.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError(f"count bits {levels!r} are not a list of levels")
    undefined = (levels > vdd / 3) & (levels < 2 * vdd / 3)
    if np.any(undefined):
        raise ValueError(f"count bits {np.nonzero(undefined)[0].tolist()} (from the top) are undefined: {levels.tolist()}")
    value = 0
    for level in levels:
        value = 2 * value + int(level >= 2 * vdd / 3)
    return value


def edges_between_strobes(edges, strobes, guard):
    """Edges from the first strobe's start up to the second's.

    strobes: exactly two (start, end), in order. An edge from guard before a strobe to its end may
    be read in either frame, so one there fails.
    """
    edges = np.asarray(edges, dtype=float)
    if len(strobes) != 2:
        raise ValueError(f"{len(strobes)} frame strobes, expected two")
    (first, first_end), (second, second_end) = strobes
    if not first < first_end < second < second_end:
        raise ValueError(f"frame strobes out of order: {strobes}")
    for start, end in strobes:
        near = edges[(edges >= start - guard) & (edges <= end)]
        if near.size:
            raise ValueError(f"comparator edge at {near[0]:g} s is within {guard:g} s of the strobe at {start:g} s")
    return int(np.count_nonzero((edges >= first) & (edges < second)))
