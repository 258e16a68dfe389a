"""Counting and baseline shift around one burst of pulses followed by a train of small ones."""
import numpy as np

from .counting import count_errors, train_slots
from .waveform import MeasureError, at

# the baseline is read this long before the burst's first pulse and after its last
BEFORE = 5e-9
AFTER = 195e-9


def baseline_shift(time, value, first, period, count):
    """Signed shift in mV: value AFTER past the burst's last pulse against BEFORE ahead of its first."""
    if count < 1 or period <= 0:
        raise ValueError(f"bad burst: {count} pulses every {period:g} s")
    start = at(time, value, first - BEFORE)
    end = at(time, value, first + (count - 1) * period + AFTER)
    return (end - start) * 1e3


def burst_errors(edges, first, period, count, after_count, quiet=1e-6):
    """Counting errors (one count a slot) within the burst and in the train that follows it.

    The train after starts one period after the burst's last pulse. Within the burst, the slots
    are the burst's own and a quiet one from `quiet` before it; after it, every edge from the
    train's first slot on is judged, so an edge past its last slot is an error too.
    """
    if count < 1 or after_count < 1 or period <= 0 or quiet < 0:
        raise ValueError(f"bad burst: {count} then {after_count} pulses every {period:g} s")
    edges = np.asarray(edges, dtype=float)
    after_first = first + count * period
    during = edges[(edges >= first - quiet) & (edges < after_first)]
    slots = [(first - quiet, first, 0)] if quiet > 0 else []
    slots += train_slots(first, period, count)
    later = edges[edges >= after_first]
    return count_errors(during, slots), count_errors(later, train_slots(after_first, period, after_count))


def read_burst(path):
    """Burst charge (fC), pulse count and first pulse (s), as the deck wrote them."""
    try:
        with open(path) as handle:
            words = handle.read().split()
        charge, count, first = (float(word) for word in words)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the burst from {path}: {error}") from error
    if charge <= 0 or count < 1 or count != int(count) or first <= 0:
        raise MeasureError(f"{path}: bad burst {words}")
    return charge, int(count), first
