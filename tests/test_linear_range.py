import numpy as np
import pytest

from measure import linear_range as linear
from measure.waveform import BadTable


def tanh_amplifier(gain=1000.0, swing=0.6, offset=0.0):
    vin = np.linspace(-3e-3, 3e-3, 601)
    vout = swing * np.tanh(gain * (vin - offset) / swing)
    return vin, vout


def test_tanh_edges_are_known():
    # gain of tanh falls to half where cosh^2 = 2, so at swing * tanh(acosh(sqrt 2)) = swing / sqrt 2
    vin, vout = tanh_amplifier()
    low, high = linear.gain_edges(vin, vout)
    assert high == pytest.approx(0.6 / np.sqrt(2), rel=0.01)
    assert low == pytest.approx(-0.6 / np.sqrt(2), rel=0.01)


def test_twice_the_swing_gives_twice_the_range():
    _, small = linear.gain_edges(*tanh_amplifier(swing=0.3))
    _, large = linear.gain_edges(*tanh_amplifier(swing=0.6))
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_lopsided_amplifier_both_orders():
    vin = np.linspace(-3e-3, 3e-3, 601)
    vout = np.where(vin > 0, 0.4 * np.tanh(1000 * vin / 0.4), 0.2 * np.tanh(1000 * vin / 0.2))
    low, high = linear.gain_edges(vin, vout)
    assert -low == pytest.approx(0.2 / np.sqrt(2), rel=0.02) and high == pytest.approx(0.4 / np.sqrt(2), rel=0.02)
    low, high = linear.gain_edges(vin, -vout[::-1])
    assert -low == pytest.approx(0.4 / np.sqrt(2), rel=0.02) and high == pytest.approx(0.2 / np.sqrt(2), rel=0.02)


def test_inverting_or_unlimited_or_short_sweeps_fail():
    vin, vout = tanh_amplifier()
    with pytest.raises(BadTable):
        linear.gain_edges(vin, -vout)
    with pytest.raises(BadTable):
        linear.gain_edges(vin, 1000 * vin)
    with pytest.raises(BadTable):
        linear.gain_edges(vin[:3], vout[:3])


def test_main_needs_its_table(tmp_path):
    with pytest.raises(BadTable):
        linear.main(tmp_path)
