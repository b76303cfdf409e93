import math

import numpy as np
import pytest

from measure import tian
from measure.waveform import BadTable

FREQUENCY = np.logspace(-1, 10, 221)
TAGS = ["int1d", "hold1d", "int2d", "hold2d", "int1c", "hold1c", "int2c", "hold2c"]


def two_pole(dc_gain, first_pole, second_pole, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def exact_margin(dc_gain, first_pole, second_pole):
    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole**2 + 1 / second_pole**2
    c = 1 - dc_gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))
    return 180 - lag, crossing


def probe_runs(gain, load=2e-6, output=1e-4):
    """What the probe reads around a loop of the given gain, driven by a stage with a finite output conductance."""
    # driving side: y11 = output, y12 = -A * output; driven side: y21 = 0, y22 = load
    forward = -gain * (output + load) / output
    y11, y12, y21, y22 = output, -forward * output, 0.0, load
    total = y11 + y12 + y21 + y22
    va = -(y12 + y22) / total
    vb = (y11 + y21) / total
    ib = (y21 + y22) / total
    return va, vb, ib


def test_loop_gain_recovered_from_probe_runs():
    gain = two_pole(2000, 1e3, 30e6)
    assert np.allclose(tian.loop_gain(*probe_runs(gain)), gain, rtol=1e-9)


def test_loop_gain_independent_of_loading():
    gain = two_pole(500, 1e2, 1e7)
    light = tian.loop_gain(*probe_runs(gain, load=1e-9, output=1e-3))
    heavy = tian.loop_gain(*probe_runs(gain, load=1e-3, output=1e-5))
    assert np.allclose(light, heavy, rtol=1e-9)


def test_dc_gain_of_known_loop():
    gain = two_pole(2000, 1e3, 30e6)
    assert tian.dc_gain_db(gain) == pytest.approx(66.02, abs=0.01)


def test_two_pole_margin():
    expected, crossing = exact_margin(1e4, 1e3, 10e6)
    margin, where = tian.phase_margin(FREQUENCY, two_pole(1e4, 1e3, 10e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert where == pytest.approx(crossing, rel=0.01)
    assert 50 < margin < 55


def test_margin_catches_a_phase_of_the_wrong_sign():
    lagging = two_pole(1e4, 1e3, 10e6)
    expected, _ = exact_margin(1e4, 1e3, 10e6)
    margin, _ = tian.phase_margin(FREQUENCY, np.conj(lagging))
    assert margin != pytest.approx(expected, abs=5)


def test_positive_feedback_is_refused():
    with pytest.raises(tian.NotNegativeFeedback):
        tian.phase_margin(FREQUENCY, -two_pole(1e4, 1e3, 10e6))


def test_margin_modulo_a_full_turn():
    # the phase turns forward by 268 deg while the gain is still high, then the gain falls through one
    phase = np.radians(268) / (1 + (1e4 / FREQUENCY) ** 2)
    size = 1e6 / (1 + (FREQUENCY / 1e2) ** 2) ** 0.5
    margin, where = tian.phase_margin(FREQUENCY, size * np.exp(1j * phase))
    assert margin == pytest.approx(88, abs=0.1)
    assert where == pytest.approx(1e8, rel=0.01)


def test_no_crossing_gives_nan():
    margin, where = tian.phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    assert math.isnan(margin) and math.isnan(where)


def test_worst_crossing_is_taken():
    # the gain dips under one near 2 MHz, comes back, and falls through one again near 100 MHz
    s = 1j * FREQUENCY
    gain = 1e4 / (1 + s / 1e2) * (1 + s / 2e6) ** 2 / (1 + s / 2e7) ** 2
    found = tian.crossings(FREQUENCY, gain)
    assert len(found) == 3
    margins = [180 - (-phase) % 360 for _, phase in found]
    assert tian.phase_margin(FREQUENCY, gain)[0] == pytest.approx(min(margins))
    assert min(margins) < margins[0] - 1


@pytest.mark.parametrize("first, second", [(60.0, 48.0), (48.0, 60.0)])
def test_worse_of_two_margins(first, second):
    assert tian.worst(first, second) == 48.0


def test_worse_of_two_margins_with_one_missing():
    assert math.isnan(tian.worst(70.0, math.nan))
    assert math.isnan(tian.worst(math.nan, 70.0))


def write_runs(folder, gains, levels=None):
    """Tables as the ota_ac deck writes them, for the given loop gain of each configuration."""
    voltage = ["frequency"]
    current = ["frequency"]
    columns_v = [FREQUENCY]
    columns_i = [FREQUENCY]
    for tag in TAGS:
        va, vb, ib = probe_runs(gains[tag])
        voltage += [f"va_re_{tag}", f"va_im_{tag}", f"vb_re_{tag}", f"vb_im_{tag}"]
        current += [f"ib_re_{tag}", f"ib_im_{tag}"]
        columns_v += [va.real, va.imag, vb.real, vb.imag]
        columns_i += [ib.real, ib.imag]
    for name, header, columns in (("tian_v.txt", voltage, columns_v), ("tian_i.txt", current, columns_i)):
        rows = np.column_stack(columns)
        text = " ".join(header) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
        (folder / name).write_text(text + "\n")
    levels = levels or {tag: 0.9 for tag in TAGS}
    header = ["scale"] + [name for tag in TAGS for name in (f"cm_out_{tag}", f"vcm_{tag}")]
    values = [1.8] + [value for tag in TAGS for value in (levels[tag], 0.9)]
    (folder / "ota_op.txt").write_text(" ".join(header) + "\n" + " ".join(f"{v:.9e}" for v in values) + "\n")


def known_gains():
    return {
        "int1d": two_pole(2000, 1e3, 30e6),
        "hold1d": two_pole(1e4, 1e3, 10e6),
        "int2d": two_pole(3000, 1e3, 60e6),
        "hold2d": two_pole(1e4, 1e2, 5e6),
        "int1c": two_pole(1e4, 1e3, 5e6),
        "hold1c": two_pole(1e4, 1e3, 20e6),
        "int2c": two_pole(1e4, 1e3, 20e6),
        "hold2c": two_pole(1e4, 1e3, 5e6),
    }


def figures_by_name(lines):
    found = {}
    for line in lines:
        name, value = (part.strip() for part in line.split("="))
        found.setdefault(name, []).append(float(value))
    return found


def test_figures_from_bench_tables(tmp_path):
    write_runs(tmp_path, known_gains())
    lines, errors = tian.figures(tmp_path)
    found = figures_by_name(lines)
    assert not errors
    assert found["gain_db"] == pytest.approx([20 * math.log10(2000), 20 * math.log10(3000)], abs=0.01)
    assert found["pm_integrate_deg"][0] == pytest.approx(exact_margin(2000, 1e3, 30e6)[0], abs=0.2)
    assert found["pm_hold_deg"][1] == pytest.approx(exact_margin(1e4, 1e2, 5e6)[0], abs=0.2)
    # the integrating loop is the worse common-mode loop of the first ota, the holding one of the second
    assert found["pm_cm_deg"][0] == pytest.approx(exact_margin(1e4, 1e3, 5e6)[0], abs=0.2)
    assert found["pm_cm_deg"][1] == pytest.approx(exact_margin(1e4, 1e3, 5e6)[0], abs=0.2)
    assert len(found["cm_out_v"]) == len(TAGS)


def test_output_common_mode_off_vcm_is_an_error(tmp_path):
    levels = {tag: 0.9 for tag in TAGS}
    levels["hold2c"] = 0.925
    write_runs(tmp_path, known_gains(), levels)
    _, errors = tian.figures(tmp_path)
    assert len(errors) == 1 and "hold2c" in errors[0]


def test_missing_table_fails(tmp_path):
    write_runs(tmp_path, known_gains())
    (tmp_path / "tian_i.txt").unlink()
    with pytest.raises(BadTable):
        tian.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_runs(tmp_path, known_gains())
    path = tmp_path / "tian_v.txt"
    path.write_text(path.read_text().replace("e", "x", 40))
    with pytest.raises(BadTable):
        tian.figures(tmp_path)


def test_missing_configuration_fails(tmp_path):
    write_runs(tmp_path, known_gains())
    path = tmp_path / "tian_v.txt"
    path.write_text(path.read_text().replace("va_re_hold2c", "va_re_other", 1))
    with pytest.raises(BadTable):
        tian.figures(tmp_path)


def test_runs_of_different_sweeps_fail(tmp_path):
    write_runs(tmp_path, known_gains())
    path = tmp_path / "tian_i.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BadTable):
        tian.figures(tmp_path)
