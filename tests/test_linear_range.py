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


def test_gain_at_level_is_known():
    # the gain of S tanh(G vin / S) at an output vout is G (1 - (vout / S)^2)
    vin, vout = tanh_amplifier(swing=1.0)
    for level in linear.LEVELS:
        expected = 1000.0 * (1 - (2 * level) ** 2)
        assert linear.gain_at_level(vin, vout, level) == pytest.approx(expected, rel=0.01)


def test_gain_at_level_takes_the_lower_side_in_both_orders():
    vin = np.linspace(-3e-3, 3e-3, 601)
    vout = np.where(vin > 0, 1.0 * np.tanh(1000 * vin / 1.0), 0.8 * np.tanh(1000 * vin / 0.8))
    low_side = 1000.0 * (1 - (0.6 / 0.8) ** 2)
    assert linear.gain_at_level(vin, vout, 0.3) == pytest.approx(low_side, rel=0.01)
    assert linear.gain_at_level(vin, -vout[::-1], 0.3) == pytest.approx(low_side, rel=0.01)


def test_gain_at_level_out_of_reach_or_inverted_fails():
    vin, vout = tanh_amplifier(swing=0.6)
    with pytest.raises(BadTable):
        linear.gain_at_level(vin, vout, 0.35)
    vin, vout = tanh_amplifier(swing=1.0)
    with pytest.raises(BadTable):
        linear.gain_at_level(vin, -vout, 0.1)


def write_table(folder, vin, first, second):
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e} 0.9 0.9" for a, b, c in zip(vin, first, second))
    (folder / "range.txt").write_text(f"v-sweep out1 out2 cm1 cm2\n{rows}\n")


def test_main_prints_the_gain_curves(tmp_path, capsys):
    vin, first = tanh_amplifier(swing=1.0)
    _, second = tanh_amplifier(swing=0.8)
    write_table(tmp_path, vin, first, second)
    linear.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ota1_range_high_v"]) == pytest.approx(0.5 / np.sqrt(2), rel=0.01)
    assert float(printed["ota2_range_high_v"]) == pytest.approx(0.4 / np.sqrt(2), rel=0.01)
    assert float(printed["ota1_gain_centre_db"]) == pytest.approx(60.0, abs=0.05)
    assert float(printed["ota1_gain_0v10_db"]) == pytest.approx(20 * np.log10(960.0), abs=0.05)
    assert float(printed["ota1_gain_0v35_db"]) == pytest.approx(20 * np.log10(510.0), abs=0.1)
    assert [name for name in printed if name.startswith("ota1_gain_0v")] == [
        "ota1_gain_0v10_db", "ota1_gain_0v20_db", "ota1_gain_0v25_db", "ota1_gain_0v30_db", "ota1_gain_0v35_db"]


@pytest.mark.parametrize("swings", [(1.0, 0.8), (0.8, 1.0)])
def test_linear_range_is_the_smaller_ota_in_both_orders(tmp_path, capsys, swings):
    vin, first = tanh_amplifier(swing=swings[0])
    _, second = tanh_amplifier(swing=swings[1])
    write_table(tmp_path, vin, first, second)
    linear.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["linear_range_v"]) == pytest.approx(0.4 / np.sqrt(2), rel=0.01)


def test_main_rejects_a_garbled_table(tmp_path):
    (tmp_path / "range.txt").write_text("v-sweep out1 out2 cm1 cm2\n0 1 1 x 0.9\n1 2 2 0.9 0.9\n")
    with pytest.raises(BadTable):
        linear.main(tmp_path)


def test_main_needs_both_otas(tmp_path):
    vin, first = tanh_amplifier(swing=1.0)
    rows = "\n".join(f"{a:.9e} {b:.9e} 0.9" for a, b in zip(vin, first))
    (tmp_path / "range.txt").write_text(f"v-sweep out1 cm1\n{rows}\n")
    with pytest.raises(BadTable):
        linear.main(tmp_path)
