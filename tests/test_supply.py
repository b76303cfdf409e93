import numpy as np
import pytest

from measure import supply
from measure.waveform import BadTable

PERIOD = 500e-9


def record(stop=8e-6, run_at=1e-6):
    time = np.arange(0, stop, 0.1e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    # 80 uA in the high half and 40 uA in the low half: 60 uA on average, drawn from the source
    current = -np.where((time % PERIOD) < PERIOD / 2, 80e-6, 40e-6)
    run = np.where(time >= run_at, 1.8, 0.0)
    return time, current, run, clock


def test_average_of_a_known_current():
    time, current, run, clock = record()
    assert supply.average_current(time, current, run, clock, 0.9) == pytest.approx(60e-6, rel=1e-3)


def test_sign_and_scale():
    time, current, run, clock = record()
    assert supply.average_current(time, 2 * current, run, clock, 0.9) == pytest.approx(120e-6, rel=1e-3)
    assert supply.average_current(time, -current, run, clock, 0.9) == pytest.approx(-60e-6, rel=1e-3)


def test_window_must_lie_where_run_is_high():
    time, current, run, clock = record(stop=4e-6, run_at=1.2e-6)
    with pytest.raises(BadTable):
        supply.average_current(time, current, run, clock, 0.9)


def test_too_few_periods_fail():
    time, current, run, clock = record(stop=3e-6, run_at=0.0)
    with pytest.raises(BadTable):
        supply.average_current(time, current, run, clock, 0.9)


def test_main_needs_its_table(tmp_path):
    with pytest.raises(BadTable):
        supply.main(tmp_path)


def test_window_ends_before_power_down():
    time, current, run, clock = record(stop=12e-6)
    # a tenfold current after 8 us, where pd rises, stays out of the average
    current = np.where(time >= 8e-6, 10 * current, current)
    assert supply.average_current(time, current, run, clock, 0.9, until=8e-6) == pytest.approx(60e-6, rel=1e-3)
    # without it, the last ten periods (6.5 to 11.5 us) take in 3.5 us of the tenfold current
    assert supply.average_current(time, current, run, clock, 0.9) == pytest.approx((1.5 * 60e-6 + 3.5 * 600e-6) / 5, rel=1e-3)


def test_power_down_current_one_microsecond_after_pd_rises():
    time = np.arange(0, 12e-6, 1e-9)
    # 60 uA converting, 2 uA falling to 20 nA with a 100 ns time constant after pd rises at 8 us
    current = -np.where(time < 8e-6, 60e-6, 20e-9 + 2e-6 * np.exp(-(time - 8e-6) / 100e-9))
    expected = 20e-9 + 2e-6 * np.exp(-10) * np.sinh(0.5) / 0.5
    assert supply.powerdown_current(time, current, 8e-6, span=100e-9) == pytest.approx(expected, rel=1e-3)
    assert supply.powerdown_current(time, current, 8e-6, after=0.5e-6, span=100e-9) > 1.5 * expected


def test_power_down_current_over_a_clock_period_takes_in_its_edges():
    time = np.arange(0, 10e-6, 1e-9)
    # 10 nA with a 5 ns pulse of 1 uA at each rising clock edge: 20 nA over a period
    current = -np.where((time % PERIOD) < 5e-9, 1e-6 + 10e-9, 10e-9)
    assert supply.powerdown_current(time, current, 8e-6) == pytest.approx(20e-9, rel=0.05)


def test_power_down_current_needs_the_table_to_reach_it():
    time = np.arange(0, 8.5e-6, 1e-9)
    with pytest.raises(BadTable):
        supply.powerdown_current(time, -np.full(len(time), 1e-6), 8e-6)
