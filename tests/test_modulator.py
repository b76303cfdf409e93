import math

import numpy as np
import pytest

from model import budget, loop, modulator


def with_changes(parameters, **changes):
    mapping = parameters.to_mapping()
    mapping.update(changes)
    return modulator.Parameters.from_mapping(mapping)


def linear_curve(gain, offset=0.0):
    outputs = np.linspace(-2.0, 2.0, 9)
    return {"input_v": list(offset + outputs / gain), "output_v": list(outputs)}


def fitted(target, *columns):
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
    return coefficients


def test_ideal_parameters_give_the_bits_of_the_ideal_loop():
    for x in (loop.sine(10 ** (-3 / 20), 5, 8192), np.full(512, 0.3), np.full(512, -0.55)):
        ideal = loop.simulate(x)
        run = modulator.simulate(x, modulator.ideal(), noise=False)
        assert np.array_equal(run.bits, ideal.bits)
        assert np.allclose(run.v1, ideal.v1, rtol=0, atol=1e-12) and np.allclose(run.v2, ideal.v2, rtol=0, atol=1e-12)


def test_ideal_parameters_give_the_sqnr_of_the_ideal_loop():
    expected = loop.sqnr_db(loop.simulate(loop.sine(10 ** (-3 / 20), 33, 65536)).bits, 33, 256)
    assert modulator.sweep(modulator.ideal(), [-3.0], noise=False)[0] == expected


def test_constant_gain_gives_the_leakage_of_the_budget():
    gain = 100.0
    curve = linear_curve(gain)
    parameters = with_changes(modulator.ideal(), ota1=curve, ota2=curve)
    x = 0.3 + 0.2 * np.sin(np.arange(600) * 0.07)
    run = modulator.simulate(x, parameters, noise=False)

    # v1[n] = (1 - gamma1) v1[n-1] + a1 / (1 + delta1) (x[n] - y[n])
    pole, factor = fitted(run.v1[1:], run.v1[:-1], x[1:] - run.bits[1:])
    delta, gamma = budget.gain_errors(gain, loop.A1)
    assert 1 - pole == pytest.approx(gamma, rel=1e-6)
    assert factor == pytest.approx(loop.A1 / (1 + delta), rel=1e-9)

    # v2[n] = (1 - gamma2) v2[n-1] + (a2 v1[n-1] - b2 y[n-1]) / (1 + delta2)
    pole, first, dac = fitted(run.v2[1:], run.v2[:-1], run.v1[:-1], -run.bits[:-1])
    delta, gamma = budget.gain_errors(gain, loop.A2 + loop.B2)
    assert 1 - pole == pytest.approx(gamma, rel=1e-6)
    assert first == pytest.approx(loop.A2 / (1 + delta), rel=1e-9)
    assert dac == pytest.approx(loop.B2 / (1 + delta), rel=1e-9)


def test_settling_error_scales_the_first_step():
    parameters = with_changes(modulator.ideal(), settle_error=0.1)
    run = modulator.simulate(np.full(4, 0.5), parameters, noise=False)
    assert run.v1[0] == pytest.approx(0.9 * loop.A1 * (0.5 - run.bits[0]))


def test_noise_variances_of_known_capacitors():
    parameters = with_changes(modulator.ideal(), temp_c=85.0, ota_noise_v=20e-6)
    sampling1, ota, sampling2 = modulator.noise_variances(parameters)
    assert math.sqrt(sampling1 / loop.OSR) == pytest.approx(17.58e-6, rel=0.01)
    assert sampling2 == pytest.approx(2 * sampling1)
    assert ota == pytest.approx(400e-12 * 128)


def test_white_input_noise_raises_the_floor_by_its_power():
    parameters = with_changes(modulator.ideal(), ota_noise_v=100e-6)
    dbfs = -6.0
    signal = (loop.REFERENCE_V * 10 ** (dbfs / 20)) ** 2 / 2
    quiet = modulator.sweep(parameters, [dbfs], noise=False)[0]
    # four records in one sweep draw their own noise
    noisy = modulator.sweep(parameters, [dbfs] * 4)
    added = signal * (np.mean(10 ** (-noisy / 10)) - 10 ** (-quiet / 10))
    sampling1, ota, _ = modulator.noise_variances(parameters)
    expected = (sampling1 + ota) / loop.OSR
    assert 10 * math.log10(added / expected) == pytest.approx(0.0, abs=1.0)


def test_noise_is_reproducible_for_a_seed():
    parameters = with_changes(modulator.ideal(), ota_noise_v=300e-6)
    x = loop.sine(0.5, 3, 2048)
    first = modulator.simulate(x, parameters, seed=7)
    assert np.array_equal(first.v1, modulator.simulate(x, parameters, seed=7).v1)
    assert not np.array_equal(first.v1, modulator.simulate(x, parameters, seed=8).v1)
    assert not np.array_equal(first.v1, modulator.simulate(x, parameters, noise=False).v1)


@pytest.mark.parametrize("offset", [0.09, -0.045])
def test_first_ota_offset_shifts_the_dc_estimate(offset):
    parameters = with_changes(modulator.ideal(), ota1=linear_curve(math.inf, offset))
    for clocks, tolerance in ((256, 0.01), (4096, 1e-3)):
        shift = modulator.dc_estimate(0.2, parameters, clocks) - modulator.dc_estimate(0.2, modulator.ideal(), clocks)
        assert shift == pytest.approx(-offset / loop.REFERENCE_V, abs=tolerance)


def test_comparator_threshold_does_not_shift_the_dc_estimate():
    for after_one, after_zero in ((0.09, 0.09), (-0.03, 0.03)):
        parameters = with_changes(modulator.ideal(), threshold_after_one_v=after_one, threshold_after_zero_v=after_zero)
        for clocks, tolerance in ((256, 0.01), (4096, 1e-3)):
            shift = modulator.dc_estimate(0.2, parameters, clocks) - modulator.dc_estimate(0.2, modulator.ideal(), clocks)
            assert shift == pytest.approx(0.0, abs=tolerance)


def test_first_decision_uses_the_threshold_after_a_zero():
    # the first v2 is b2 of full scale, 0.094 V
    low_after_zero = with_changes(modulator.ideal(), threshold_after_one_v=0.5, threshold_after_zero_v=0.05)
    high_after_zero = with_changes(modulator.ideal(), threshold_after_one_v=0.05, threshold_after_zero_v=0.5)
    assert modulator.simulate(np.zeros(1), low_after_zero, noise=False).bits[0] == 1
    assert modulator.simulate(np.zeros(1), high_after_zero, noise=False).bits[0] == -1


def test_hysteresis_lengthens_the_runs_of_equal_bits():
    def mean_run(parameters):
        bits = modulator.simulate(np.full(1024, 0.05), parameters, noise=False).bits
        return len(bits) / (1 + np.count_nonzero(np.diff(bits)))

    sticky = with_changes(modulator.ideal(), threshold_after_one_v=-0.1, threshold_after_zero_v=0.1)
    eager = with_changes(modulator.ideal(), threshold_after_one_v=0.1, threshold_after_zero_v=-0.1)
    assert mean_run(sticky) > 1.5 * mean_run(modulator.ideal()) > 1.5 * mean_run(eager)


def test_clipping_at_a_fifth_of_a_volt_lowers_the_peak():
    inputs = np.linspace(-2e-4, 2e-4, 41)
    clipped = {"input_v": list(inputs), "output_v": list(0.4 * np.tanh(1e4 * inputs / 0.4))}
    parameters = with_changes(modulator.ideal(), ota1=clipped, ota2=clipped)
    # the ideal peak is at least its SNDR at -4.25 dBFS, so one record of it is enough
    ideal_sndr = modulator.sweep(modulator.ideal(), [-4.25], noise=False)[0]
    clipped_peak, _ = modulator.peak(parameters, noise=False)
    assert clipped_peak < ideal_sndr - 3.0


def test_a_bad_parameter_fails():
    good = modulator.ideal().to_mapping()
    modulator.Parameters.from_mapping(good)
    bad = [
        {key: value for key, value in good.items() if key != "settle_error"},
        {**good, "temp_c": float("nan")},
        {**good, "ota_noise_v": "20e-6"},
        {**good, "settle_error": 1.0},
        {**good, "extra": 1.0},
        {**good, "ota1": {"input_v": [0.0] * 5, "output_v": [-2.0, -1.0, 1.0, 0.0, 2.0]}},
        {**good, "ota1": {"input_v": [0.0, 1e-3, -1e-3, 2e-3, 3e-3], "output_v": [-2.0, -1.0, 0.0, 1.0, 2.0]}},
        {**good, "ota2": {"input_v": [0.0] * 4, "output_v": [-2.0, -1.0, 1.0, 2.0]}},
        {**good, "ota2": {"input_v": [0.0] * 5, "output_v": [-2.0, -1.0, float("nan"), 1.0, 2.0]}},
        {**good, "ota2": {"input_v": [0.0] * 5}},
    ]
    for mapping in bad:
        with pytest.raises(modulator.BadParameters):
            modulator.Parameters.from_mapping(mapping)


def test_an_amplifier_past_its_sweep_has_at_most_unity_gain():
    # gain 100 measured only to 0.05 V a side
    curve = (tuple(np.linspace(-1e-3, 1e-3, 5)), tuple(np.linspace(-0.1, 0.1, 5)))
    integrator = modulator.Integrator(curve, 1 + modulator.FIRST_RATIO)
    inside = integrator.step(np.array([0.0]), np.array([0.05]))[0]
    beyond = integrator.step(np.array([0.0]), np.array([0.5]))[0]
    # inside the sweep the gain of 100 holds, v' (1 + k / 100) = 0.05
    assert inside == pytest.approx(0.05 / (1 + 1.25 / 100), rel=1e-6)
    # past it, v' = end + (0.5 - end - k g_end) / (1 + k) with unity gain
    end = 0.1 / 0.9
    assert beyond == pytest.approx(end + (0.5 - end - 1.25 * 1e-3 / 0.9) / 2.25, rel=1e-6)
