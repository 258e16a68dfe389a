import pytest

from measure.counting import count_errors, decode_count, edges_between_strobes, train_slots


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


def test_count_bits_most_significant_first():
    # 37 = 0b100101
    levels = [0.0] * 10 + [1.8, 0.0, 0.0, 1.8, 0.0, 1.8]
    assert decode_count(levels, 1.8) == 37
    assert decode_count(levels[::-1], 1.8) == 0b1010010000000000


def test_count_bits_full_scale_and_zero():
    assert decode_count([1.8] * 16, 1.8) == 65535
    assert decode_count([0.02] * 16, 1.8) == 0


def test_count_bit_in_the_undefined_band_fails():
    with pytest.raises(ValueError):
        decode_count([0.0] * 15 + [0.9], 1.8)


def test_count_bits_garbled_fail():
    with pytest.raises(ValueError):
        decode_count([], 1.8)
    with pytest.raises(ValueError):
        decode_count([0.0, float("nan")], 1.8)


STROBES = [(10.0, 11.0), (50.0, 51.0)]


def test_edges_between_strobes_known_answer():
    edges = [2.0, 9.0, 11.5, 20.0, 30.0, 45.0, 55.0]
    # 9.0 lies before the first strobe and clear of its guard, 55.0 after the second
    assert edges_between_strobes(edges, STROBES, 0.5) == 4


def test_edges_between_strobes_none():
    assert edges_between_strobes([1.0, 60.0], STROBES, 0.5) == 0


def test_edge_near_a_strobe_fails():
    with pytest.raises(ValueError):
        edges_between_strobes([20.0, 49.8], STROBES, 0.5)
    with pytest.raises(ValueError):
        edges_between_strobes([10.5, 20.0], STROBES, 0.5)


def test_strobes_missing_or_out_of_order_fail():
    with pytest.raises(ValueError):
        edges_between_strobes([20.0], STROBES[:1], 0.5)
    with pytest.raises(ValueError):
        edges_between_strobes([20.0], STROBES + [(60.0, 61.0)], 0.5)
    with pytest.raises(ValueError):
        edges_between_strobes([20.0], STROBES[::-1], 0.5)
