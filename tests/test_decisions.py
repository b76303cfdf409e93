import numpy as np
import pytest

from measure import decisions
from measure.waveform import BadTable

PERIOD = 500e-9


def held_inputs(values):
    """v2 held at each value for one period, and the instants 1 ns into each period."""
    time = np.arange(len(values) * 100 + 1) * PERIOD / 100
    v2 = np.repeat(values, 100)
    v2 = np.append(v2, values[-1])
    return time, v2, PERIOD * np.arange(len(values)) + 1e-9


def test_decisions_that_follow_the_input_count_none():
    values = [0.03, -0.02, 0.1, -0.3]
    time, v2, instants = held_inputs(values)
    assert decisions.against_input(time, v2, instants, [1, 0, 1, 0]) == (0, 0.0)


def test_a_reversed_decision_is_counted_with_its_input():
    time, v2, instants = held_inputs([0.03, -0.02, 0.1, -0.3])
    count, worst = decisions.against_input(time, v2, instants, [1, 1, 1, 0])
    assert count == 1
    assert worst == pytest.approx(0.02)


def test_the_sign_convention_is_y_one_for_positive_v2():
    time, v2, instants = held_inputs([0.03, -0.02])
    assert decisions.against_input(time, v2, instants, [0, 1]) == (2, pytest.approx(0.03))


def test_inputs_within_the_level_are_no_error():
    time, v2, instants = held_inputs([0.004, -0.004, 0.006])
    count, worst = decisions.against_input(time, v2, instants, [0, 1, 0])
    assert count == 1
    assert worst == pytest.approx(0.006)


def test_the_largest_wrong_input_is_taken_in_either_order():
    for values in ([0.02, -0.04], [-0.04, 0.02]):
        time, v2, instants = held_inputs(values)
        bits = [0 if value > 0 else 1 for value in values]
        assert decisions.against_input(time, v2, instants, bits) == (2, pytest.approx(0.04))


def test_missing_or_garbled_input_fails():
    time, v2, instants = held_inputs([0.03, -0.02])
    with pytest.raises(BadTable):
        decisions.against_input(time, v2, instants, [1])
    with pytest.raises(BadTable):
        decisions.against_input(time, v2, instants + 10 * PERIOD, [1, 0])
    with pytest.raises(BadTable):
        decisions.against_input(time, v2, [], [])


def held_bits(bits, flip_at=()):
    """y at 0 or 1.8 V, one bit a period, with a 2 ns excursion to the other state at each flip_at."""
    time = np.arange(len(bits) * 500 + 1) * PERIOD / 500
    y = 1.8 * np.append(np.repeat(bits, 500), bits[-1]).astype(float)
    for instant in flip_at:
        window = (time >= instant) & (time < instant + 2e-9)
        y[window] = 1.8 - y[window]
    return time, y


def test_a_held_bit_has_no_flips():
    time, y = held_bits([1, 0, 0, 1])
    starts = PERIOD * np.arange(3) + 200e-9
    assert decisions.flips(time, y, 0.9, starts, starts + 290e-9) == 0


def test_a_flip_after_the_rising_edge_is_counted_once():
    time, y = held_bits([1, 0, 0, 1], flip_at=[754e-9, 760e-9])
    starts = PERIOD * np.arange(3) + 200e-9
    assert decisions.flips(time, y, 0.9, starts, starts + 290e-9) == 1


def test_flips_in_both_states_and_both_orders_count():
    time, y = held_bits([1, 0, 1, 0], flip_at=[254e-9, 1254e-9])
    starts = PERIOD * np.arange(3) + 200e-9
    assert decisions.flips(time, y, 0.9, starts, starts + 290e-9) == 2
    time, y = held_bits([0, 1, 0, 1], flip_at=[754e-9])
    assert decisions.flips(time, y, 0.9, starts, starts + 290e-9) == 1


def test_a_change_at_the_next_decision_is_no_flip():
    time, y = held_bits([1, 0, 1, 0])
    starts = PERIOD * np.arange(3) + 200e-9
    assert decisions.flips(time, y, 0.9, starts, starts + 290e-9) == 0
    assert decisions.flips(time, y, 0.9, starts, starts + 310e-9) == 3


def test_flip_intervals_outside_the_table_or_reversed_fail():
    time, y = held_bits([1, 0])
    with pytest.raises(BadTable):
        decisions.flips(time, y, 0.9, [200e-9, 700e-9], [490e-9, 1100e-9])
    with pytest.raises(BadTable):
        decisions.flips(time, y, 0.9, [400e-9], [300e-9])
    with pytest.raises(BadTable):
        decisions.flips(time, y, 0.9, [], [])
