import numpy as np
import pytest

from measure.staircase import code, counted, monotonic, quiet_before, smallest_counted, trim_step, trim_used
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


def test_quiet_before_known_answer():
    t = np.linspace(0, 10e-6, 1001)
    v = np.where((t > 2e-6) & (t < 4e-6), 1.8, 0.0)
    assert quiet_before(t, v, 0.9, 9e-6) == pytest.approx(5e-6, abs=0.02e-6)


def test_quiet_before_high_at_the_moment_is_zero():
    t = np.linspace(0, 10e-6, 1001)
    v = np.where(t > 8e-6, 1.8, 0.0)
    assert quiet_before(t, v, 0.9, 9e-6) == 0.0


def test_quiet_before_outside_the_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        quiet_before(t, np.zeros(11), 0.9, 2e-6)


def ramps_record(bottom, top):
    t = np.linspace(0, 4e-6, 4001)
    difference = np.where(t < 2e-6, -0.025 + 0.05 * t / 2e-6, -0.025 + 0.05 * (t - 2e-6) / 2e-6)
    trip = np.where(t < 2e-6, bottom, top)
    return t, np.where(difference > trip, 1.8, 0.0), difference


def test_trim_step_known_answer():
    t, out, difference = ramps_record(-0.017, 0.0175)
    step = trim_step(t, out, difference, 0.9, ((0, 2e-6), (2e-6, 4e-6)))
    assert step == pytest.approx(0.0345 / 63, rel=0.01)


def test_trim_step_swapped_codes_fail():
    t, out, difference = ramps_record(0.0175, -0.017)
    with pytest.raises(MeasureError):
        trim_step(t, out, difference, 0.9, ((0, 2e-6), (2e-6, 4e-6)))


def test_trim_step_no_trip_fails():
    t, _, difference = ramps_record(-0.017, 0.0175)
    with pytest.raises(MeasureError):
        trim_step(t, np.zeros_like(t), difference, 0.9, ((0, 2e-6), (2e-6, 4e-6)))
