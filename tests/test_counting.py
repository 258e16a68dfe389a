import pytest

from measure.counting import count_errors, train_slots


def test_train_all_counted():
    slots = train_slots(0.0, 1.0, 5)
    assert count_errors([0.1, 1.2, 2.3, 3.4, 4.5], slots) == 0


def test_lost_and_double_counts_both_count():
    slots = train_slots(0.0, 1.0, 4)
    # slot 1 lost, slot 3 counted twice
    assert count_errors([0.1, 2.1, 3.1, 3.5], slots) == 2


def test_skipped_pulse_expects_nothing():
    slots = train_slots(0.0, 1.0, 3, skip=(1,))
    assert count_errors([0.1, 2.1], slots) == 0
    assert count_errors([0.1, 1.1, 2.1], slots) == 1


def test_edge_outside_every_slot_is_an_error():
    slots = train_slots(0.0, 1.0, 2)
    assert count_errors([0.1, 1.1, 7.0], slots) == 1


def test_slot_edges_are_half_open():
    slots = train_slots(0.0, 1.0, 2)
    # an edge exactly at 1.0 belongs to the second slot only
    assert count_errors([0.5, 1.0], slots) == 0


def test_overlapping_slots_fail():
    with pytest.raises(ValueError):
        count_errors([], [(0.0, 2.0, 1), (1.0, 3.0, 1)])


def test_bad_slot_fails():
    with pytest.raises(ValueError):
        count_errors([], [(1.0, 0.5, 1)])
