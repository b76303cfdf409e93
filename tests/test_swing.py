import numpy as np
import pytest

from measure import swing
from measure.waveform import BadTable


def ramp_with_dip(step, dip):
    """One phase from 0 to 100 ns: dips against the step by `dip`, then settles at `step`."""
    time = np.linspace(0, 100e-9, 1001)
    values = np.where(time < 10e-9, -np.sign(step) * dip * time / 10e-9, step)
    values[(time >= 10e-9) & (time < 20e-9)] = step * 0.5
    return time, values


def test_kick_is_the_wrong_way_excursion_for_either_sign():
    for step, dip in ((0.2, 0.05), (-0.2, 0.08)):
        time, values = ramp_with_dip(step, dip)
        assert swing.kick(time, values, [0.0], [100e-9]) == pytest.approx(dip, rel=1e-6)


def test_kick_takes_the_worst_phase_in_either_order():
    time = np.linspace(0, 200e-9, 2001)
    values = np.zeros_like(time)
    values[(time > 5e-9) & (time < 10e-9)] = -0.03
    values[(time >= 10e-9) & (time <= 100e-9)] = 0.1
    values[(time > 105e-9) & (time < 110e-9)] = 0.1 + 0.07
    values[time >= 110e-9] = 0.0
    assert swing.kick(time, values, [0.0, 100e-9], [100e-9, 200e-9]) == pytest.approx(0.07)
    assert swing.kick(time[::-1][::-1], values, [100e-9, 0.0], [200e-9, 100e-9]) == pytest.approx(0.07)


def test_no_wrong_way_excursion_gives_zero():
    time = np.linspace(0, 100e-9, 101)
    assert swing.kick(time, time * 1e6, [0.0], [100e-9]) == 0.0


def test_settled_peak_reads_the_phase_ends_not_the_spikes():
    time = np.linspace(0, 300e-9, 3001)
    values = np.full_like(time, 0.1)
    values[(time > 150e-9) & (time < 160e-9)] = 0.5
    values[time > 250e-9] = -0.2
    assert swing.settled_peak(time, values, [100e-9, 200e-9, 300e-9]) == pytest.approx(0.2)


def test_phases_that_do_not_pair_fail():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(BadTable):
        swing.kick(time, time, [0.0, 50e-9], [100e-9])
    with pytest.raises(BadTable):
        swing.kick(time, time, [60e-9], [40e-9])
    with pytest.raises(BadTable):
        swing.settled_peak(time, time, [])
    with pytest.raises(BadTable):
        swing.settled_peak(time, time, [200e-9])
