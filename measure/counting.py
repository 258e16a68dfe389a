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
