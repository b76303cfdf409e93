import numpy as np
import pytest

from measure import density
from measure.waveform import BadTable

PERIOD, HIGH = 500e-9, 250e-9


def bitstream(bits, delay=30e-9, step=1e-9):
    """y that takes each bit 30 ns after a falling clock edge (clock rises at k PERIOD)."""
    time = np.arange(0, (len(bits) + 2) * PERIOD, step)
    y = np.zeros_like(time)
    for k, bit in enumerate(bits):
        y[time >= k * PERIOD + HIGH + delay] = 1.8 * bit
    return time, y


def test_counts_a_known_pattern():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    time, y = bitstream(pattern)
    instants = density.sampling_instants(0.0, 0.0, PERIOD, HIGH, len(pattern), 200e-9)
    assert list(density.sample_bits(time, y, 0.9, instants)) == pattern


def test_samples_after_falling_not_rising_edges():
    # a signal that is high only between each rising edge and the next falling edge
    time = np.arange(0, 10 * PERIOD, 1e-9)
    y = np.where((time % PERIOD) < HIGH, 1.8, 0.0)
    instants = density.sampling_instants(0.0, 0.0, PERIOD, HIGH, 8, 100e-9)
    assert density.sample_bits(time, y, 0.9, instants).sum() == 0


def test_first_sample_follows_run():
    instants = density.sampling_instants(1.0e-6, 0.0, PERIOD, HIGH, 3, 200e-9)
    assert instants == pytest.approx([1.45e-6, 1.95e-6, 2.45e-6])


def test_run_rise_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.8, 1.8])
    assert density.rising_crossing(time, values, 0.9) == pytest.approx(1.5)
    with pytest.raises(BadTable):
        density.rising_crossing(time, -values, 0.9)


def test_density_error_both_signs():
    assert density.density_error([1, 1, 1, 0], 0.5) == pytest.approx(0.0)
    assert density.density_error([1, 0, 0, 0], 0.0) == pytest.approx(0.25)
    assert density.density_error([1, 1, 1, 1], 0.0) == pytest.approx(0.5)
    assert density.density_error([1, 0, 0, 0], -0.5) == pytest.approx(0.0)


def test_instant_beyond_the_table_fails():
    time, y = bitstream([1, 0])
    with pytest.raises(BadTable):
        density.sample_bits(time, y, 0.9, [time[-1] + 1e-9])


def test_no_bits_fails():
    with pytest.raises(BadTable):
        density.density_error([], 0.0)
