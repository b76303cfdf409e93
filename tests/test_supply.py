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
