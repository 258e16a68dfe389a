import numpy as np
import pytest

from measure.staircase import code, counted, monotonic, smallest_counted, trim_used
from measure.waveform import MeasureError

CHARGES = np.round(np.arange(0.5, 3.0001, 0.1), 3)


def test_counted_windows():
    assert counted([0.2, 2.7], [0.0, 1.0, 2.0], 0.5) == [True, False, False]


def test_smallest_counted_known_answer():
    hits = CHARGES >= 1.95
    assert smallest_counted(CHARGES, hits) == pytest.approx(2.0)


def test_trip_below_staircase_reads_below_it():
    # a trip at 0.3 fC counts the whole staircase: the figure must fall below -1 fC after the 2 fC
    hits = np.ones(CHARGES.size, dtype=bool)
    assert smallest_counted(CHARGES, hits) - 2.0 < -1.5


def test_nothing_counted_reads_above_staircase():
    assert smallest_counted(CHARGES, np.zeros(CHARGES.size, dtype=bool)) > 3.0


def test_wrong_lengths_fail():
    with pytest.raises(MeasureError):
        smallest_counted(CHARGES, [True])


def test_monotonic():
    assert monotonic([False, True, True])
    assert not monotonic([False, True, False, True])


def test_code_msb_first():
    assert code([1, 0, 0, 1, 0, 1]) == 37
    assert code([0, 0, 0, 0, 0, 1]) == 1
    with pytest.raises(MeasureError):
        code([1, 0, 2])


def test_trim_used_ends_and_sign():
    assert trim_used(0) == pytest.approx(-1)
    assert trim_used(63) == pytest.approx(1)
    assert trim_used(40) > 0 > trim_used(20)
    with pytest.raises(MeasureError):
        trim_used(64)
