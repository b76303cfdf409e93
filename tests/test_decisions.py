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
