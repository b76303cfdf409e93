import numpy as np
import pytest

from model import loop


def test_ntf_has_double_zero_at_one_and_stf_is_one_delay():
    stf, ntf, denominator = loop.transfer()
    assert np.allclose(np.roots(ntf), [1, 1])
    assert np.allclose(denominator, [1, 0, 0])
    assert np.allclose(np.polydiv(stf, denominator)[0], [0]) and np.allclose(stf, [1, 0])


def test_dac_branch_at_a2_spoils_the_ntf():
    for gain in (1 / loop.A2, 1 / loop.B2, 5.0):
        _, _, denominator = loop.transfer(b2=loop.A2, quantiser_gain=gain)
        assert not np.allclose(denominator, [1, 0, 0])


@pytest.mark.parametrize("x, ones", [(-0.5, 64), (0.0, 128), (0.5, 192)])
def test_ones_from_reset_over_256_clocks(x, ones):
    assert int((loop.simulate(np.full(256, x)).bits > 0).sum()) == ones


def test_bits_follow_the_sign_of_the_input():
    up = loop.simulate(np.full(256, 0.3)).bits.mean()
    down = loop.simulate(np.full(256, -0.3)).bits.mean()
    assert up == pytest.approx(0.3, abs=0.02) and down == pytest.approx(-0.3, abs=0.02)


def test_first_integrator_swing_at_half_scale():
    run = loop.simulate(np.full(1024, 0.5))
    assert np.abs(run.v1).max() * 0.45 == pytest.approx(0.169, abs=0.002)


def test_sqnr_of_the_ideal_loop_near_minus_3_dbfs():
    samples, cycles = 65536, 33
    run = loop.simulate(loop.sine(10 ** (-3 / 20), cycles, samples))
    assert 82 < loop.sqnr_db(run.bits, cycles, 256) < 88


def test_sqnr_of_a_known_tone_with_known_noise():
    samples, cycles = 4096, 17
    rng = np.random.default_rng(1)
    tone = loop.sine(1.0, cycles, samples)
    noise = rng.normal(0, 1e-3, samples)
    band = samples // 2 - 1
    expected = 10 * np.log10(0.5 / 1e-6)
    assert loop.sqnr_db(tone + noise, cycles, band) == pytest.approx(expected, abs=0.5)
