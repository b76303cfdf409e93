import math

import pytest

from model import budget


def test_ktc_of_half_picofarad_at_85_c():
    noise = budget.ktc_noise_v2(0.5e-12, 85.0, osr=128, ota_factor=1.0)
    assert math.sqrt(noise) == pytest.approx(17.58e-6, rel=0.01)
    assert budget.dbc(1.5 * noise) == pytest.approx(-86.4, abs=0.1)


def test_signal_of_minus_3_dbfs():
    assert budget.signal_rms(-3.0) == pytest.approx(0.4505, rel=1e-3)


def test_gain_errors_of_a_known_amplifier():
    delta, gamma = budget.gain_errors(1000.0, 0.25)
    assert delta == pytest.approx(1.25e-3)
    assert gamma == pytest.approx(2.5e-4 / 1.00125)
    assert budget.integrator_dc_gain(1000.0, 0.25) == pytest.approx(1000.0, rel=1e-5)


def test_leakage_rise_and_its_inverse():
    assert budget.leakage_noise_rise(128.0) == pytest.approx(5 / math.pi ** 4 + 10 / (3 * math.pi ** 2))
    least = budget.gain_for_noise_rise(0.1)
    assert budget.leakage_noise_rise(budget.integrator_dc_gain(least, 0.25)) == pytest.approx(0.1, rel=1e-3)
    assert 200 < least < 300


def test_linear_settling_needs_ln_1000_time_constants():
    assert budget.settling_time(0.01, 1e9, 10e-9) == pytest.approx(10e-9 * math.log(1000))


def test_slewing_adds_the_step_over_the_rate():
    tau, rate = 10e-9, 10e6
    time = budget.settling_time(0.2, rate, tau)
    assert time == pytest.approx((0.2 - 0.1) / rate + tau * math.log(0.1 / 2e-4))


def test_time_constant_of_a_known_network():
    tau, load = budget.time_constant(100e-6, 1e-12, 1e-12, 0.0, 0.5e-12)
    assert load == pytest.approx(1e-12)
    assert tau == pytest.approx(1e-12 / (0.5 * 100e-6))


def test_mim_side_of_a_unit():
    assert budget.mim_side_um(0.25e-12) == pytest.approx(11.03, abs=0.01)
