import math

import numpy as np
import pytest

from measure import wake
from measure.waveform import BadTable

PERIOD, HIGH, VDD = 500e-9, 250e-9, 1.8


def record(release=1.23e-6, run_at=2.0e-6, first_tau=20e-9, tau=10e-9, stop=9e-6, pd_again=None, fall_delay=5e-9,
           first_bit=1, ones_every=3, first_fall_lag=0.0):
    time = np.arange(0, stop, 0.1e-9)
    clock = np.where((time % PERIOD) < HIGH, VDD, 0.0)
    clock[(time >= run_at + HIGH) & (time < run_at + HIGH + first_fall_lag)] = VDD
    pd = np.where(time < release, VDD, 0.0)
    run = np.where(time >= run_at, VDD, 0.0)
    if pd_again is not None:
        pd[time >= pd_again] = VDD
        run[time >= pd_again + fall_delay] = 0.0
    y = np.zeros_like(time)
    v1 = np.zeros_like(time)
    level = 0.0
    starts = [run_at + HIGH + k * PERIOD for k in range(int((stop - run_at) / PERIOD))]
    starts[0] += first_fall_lag
    for k, start in enumerate(starts):
        bit = first_bit if k % ones_every == 0 else 1 - first_bit
        y[time >= start + 30e-9] = VDD * bit
        step = -0.3 if bit else 0.1
        rate = first_tau if k == 0 else tau
        inside = (time >= start) & (time < start + HIGH)
        v1[inside] = level + step * (1 - np.exp(-(time[inside] - start) / rate))
        level += step * (1 - math.exp(-HIGH / rate))
        v1[time >= start + HIGH] = level
    return time, clock, pd, run, y, v1


def test_wake_of_a_known_first_integration():
    time, clock, pd, run, y, v1 = record()
    settled, rise, share = wake.wake(time, clock, pd, run, y, v1, 0.9)
    expected = 2.25e-6 + 20e-9 * math.log(1000) - 1.23e-6
    assert settled == pytest.approx(expected, abs=2e-9)
    assert rise == pytest.approx(0.77e-6, abs=1e-9)
    assert share < 1e-3


def test_slower_first_integration_wakes_later():
    quick = wake.wake(*record(first_tau=10e-9), 0.9)[0]
    slow = wake.wake(*record(first_tau=20e-9), 0.9)[0]
    assert slow - quick == pytest.approx(10e-9 * math.log(1000), abs=2e-9)


def test_either_first_decision():
    for bit in (0, 1):
        settled, _, _ = wake.wake(*record(first_bit=bit), 0.9)
        assert settled == pytest.approx(2.25e-6 + 20e-9 * math.log(1000) - 1.23e-6, abs=2e-9)


def test_unsettled_first_integration_is_nan():
    settled, _, share = wake.wake(*record(first_tau=60e-9), 0.9)
    assert math.isnan(settled) and share > 1e-3


def test_run_fall_after_pd_rises():
    time, clock, pd, run, y, v1 = record(pd_again=8.01e-6, fall_delay=6e-9)
    assert wake.run_fall(time, pd, run, 0.9) == pytest.approx(6e-9, abs=1e-9)
    time, clock, pd, run, y, v1 = record()
    assert math.isnan(wake.run_fall(time, pd, run, 0.9))


def test_no_release_or_no_run_fails():
    time, clock, pd, run, y, v1 = record()
    with pytest.raises(BadTable):
        wake.wake(time, clock, np.full_like(time, VDD), run, y, v1, 0.9)
    with pytest.raises(BadTable):
        wake.wake(time, clock, pd, np.zeros_like(time), y, v1, 0.9)


def test_reference_exactly_steady_periods_later():
    run_at = 2.0e-6
    again = run_at + HIGH + 8.9 * PERIOD
    table = record(ones_every=wake.STEADY_PERIODS, pd_again=again, first_fall_lag=0.3e-9)
    settled, _, share = wake.wake(*table, 0.9)
    assert settled == pytest.approx(2.2503e-6 + 20e-9 * math.log(1000) - 1.23e-6, abs=2e-9)
    assert share < 1e-3


def test_too_short_for_a_reference_fails():
    with pytest.raises(BadTable):
        wake.wake(*record(stop=5e-6), 0.9)


def test_main_needs_tables(tmp_path):
    with pytest.raises(BadTable):
        wake.main(tmp_path)
