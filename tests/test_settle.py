import math

import numpy as np
import pytest

from measure import settle
from measure.waveform import BadTable


def exponential(tau, step=0.3, start=100e-9, end=600e-9, initial=-0.1):
    time = np.linspace(0, end, 60001)
    values = np.where(time < start, initial, initial + step * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_first_order_settles_in_ln_1000_tau():
    time, values = exponential(10e-9)
    found, step = settle.settle_time(time, values, 100e-9, 600e-9)
    assert found == pytest.approx(10e-9 * math.log(1000), rel=0.01)
    assert step == pytest.approx(0.3, rel=1e-6)


def test_twice_the_time_constant_takes_twice_as_long():
    short, _ = settle.settle_time(*exponential(10e-9), 100e-9, 600e-9)
    long, _ = settle.settle_time(*exponential(20e-9), 100e-9, 600e-9)
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_falling_step_and_ringing_take_the_last_exit():
    time = np.linspace(0, 600e-9, 60001)
    t = np.clip(time - 100e-9, 0, None)
    values = 0.2 - 0.3 * (1 - np.exp(-t / 20e-9) * np.cos(2 * np.pi * t / 40e-9))
    found, step = settle.settle_time(time, values, 100e-9, 600e-9)
    assert step == pytest.approx(-0.3, rel=1e-4)
    band = np.abs(values - values[-1]) > 1e-3 * 0.3
    last_out = time[np.nonzero(band)[0][-1]] - 100e-9
    assert found == pytest.approx(last_out, abs=2e-11)
    assert found > 20e-9 * math.log(1000) * 0.8


def test_unsettled_at_the_end_gives_the_whole_window():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(np.arange(1001) % 2 == 0, 0.0, 1.0)
    values[-1] = 0.5
    found, _ = settle.settle_time(time, values, 0.0, 1e-6)
    assert found == pytest.approx(1e-6, rel=1e-3)


def test_window_outside_or_flat_fails():
    time, values = exponential(10e-9)
    with pytest.raises(BadTable):
        settle.settle_time(time, values, 100e-9, 700e-9)
    with pytest.raises(BadTable):
        settle.settle_time(time, np.zeros_like(time), 100e-9, 600e-9)


def test_longest_low_finds_the_stretched_phase():
    time = np.linspace(0, 4e-6, 40001)
    clock = np.where((time % 500e-9) < 250e-9, 1.8, 0.0)
    clock[(time > 1.3e-6) & (time < 2.5e-6)] = 0.0
    start, end = settle.longest_low(time, clock, 0.9)
    assert start == pytest.approx(1.25e-6, abs=2e-10) and end == pytest.approx(2.5e-6, abs=2e-10)


def test_longest_low_needs_a_clock():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(BadTable):
        settle.longest_low(time, np.zeros(11), 0.9)


def test_first_reach_of_a_known_rise():
    time = np.linspace(0, 200e-9, 20001)
    current = 4e-6 + 36e-6 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 5e-9))
    assert settle.first_reach(time, current, 10e-9, 150e-9) == pytest.approx(5e-9 * math.log(10), rel=0.01)
    assert settle.first_reach(time, -current, 10e-9, 150e-9) == pytest.approx(5e-9 * math.log(10), rel=0.01)


def test_largest_kick_either_sign():
    time = np.linspace(0, 1, 101)
    values = np.zeros(101)
    values[30], values[60] = 0.002, -0.005
    assert settle.largest_kick(time, values, 0.0, 1.0) == pytest.approx(0.005)
    assert settle.largest_kick(time, -values, 0.0, 1.0) == pytest.approx(0.005)


def test_main_fails_without_its_table(tmp_path):
    with pytest.raises(BadTable):
        settle.main(tmp_path)
