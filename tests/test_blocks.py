import math

import numpy as np
import pytest

from measure.waveform import BadTable
from model import blocks


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12g}" for value in row) for row in rows) + "\n")


def settle_table(path, tau, overshoot=0.0, stretch=750e-9):
    """A clock falling at 250 ns and held low for stretch, v1 settling from -0.1 to +0.2 V from the fall."""
    time = np.linspace(0, 1.5e-6, 15001)
    fall, rise = 250e-9, 250e-9 + stretch
    clock = np.where((time > fall) & (time < rise), 0.0, 1.8)
    after = np.clip(time - fall, 0, None)
    v1 = np.where(time < fall, -0.1, 0.2 - 0.3 * np.exp(-after / tau) * np.cos(overshoot * after))
    write_table(path, {"time": time, "v(clk)": clock, "v(v1p)": 0.9 + v1 / 2, "v(v1n)": 0.9 - v1 / 2})


def test_settle_error_is_the_exponential_tail(tmp_path):
    settle_table(tmp_path / "settle.txt", tau=40e-9)
    assert blocks.settle_error(tmp_path) == pytest.approx(math.exp(-245 / 40), rel=2e-2)


def test_settle_error_tells_a_slower_step(tmp_path):
    settle_table(tmp_path / "settle.txt", tau=80e-9)
    assert blocks.settle_error(tmp_path) == pytest.approx(math.exp(-245 / 80), rel=2e-2)


def test_settle_error_is_negative_past_the_final_value(tmp_path):
    # cos turns negative at 245 ns, so the output lies beyond its final value there
    settle_table(tmp_path / "settle.txt", tau=200e-9, overshoot=math.pi / 245e-9)
    assert blocks.settle_error(tmp_path) < 0


def test_settle_error_needs_a_stretched_phase(tmp_path):
    settle_table(tmp_path / "settle.txt", tau=40e-9, stretch=240e-9)
    with pytest.raises(BadTable):
        blocks.settle_error(tmp_path)


def test_settle_error_needs_its_table(tmp_path):
    with pytest.raises(BadTable):
        blocks.settle_error(tmp_path)


def test_ota_curves_keep_the_rising_run_about_the_centre(tmp_path):
    inputs = np.linspace(-1e-3, 1e-3, 41)
    first = np.tanh(2500 * inputs)
    # stalls deep in clipping on both sides
    first[:3] = first[3]
    first[-2:] = first[-3] - 1e-9
    second = 0.5 * np.tanh(1000 * inputs)
    write_table(tmp_path / "range.txt", {"v-sweep": inputs, "out1": first, "out2": second})
    one, two = blocks.ota_curves(tmp_path)
    assert one["input_v"][0] == pytest.approx(inputs[3])
    assert one["input_v"][-1] == pytest.approx(inputs[-3])
    assert np.all(np.diff(one["output_v"]) > 0)
    # the second curve is whole and stays the second
    assert len(two["input_v"]) == 41
    assert max(two["output_v"]) == pytest.approx(0.5 * np.tanh(1.0))


def test_ota_curves_fail_without_a_rising_centre(tmp_path):
    inputs = np.linspace(-1e-3, 1e-3, 41)
    write_table(tmp_path / "range.txt", {"v-sweep": inputs, "out1": np.tanh(2500 * inputs), "out2": np.zeros(41)})
    with pytest.raises(BadTable):
        blocks.ota_curves(tmp_path)


def test_ota_curves_need_both_columns(tmp_path):
    inputs = np.linspace(-1e-3, 1e-3, 41)
    write_table(tmp_path / "range.txt", {"v-sweep": inputs, "out1": np.tanh(2500 * inputs)})
    with pytest.raises(BadTable):
        blocks.ota_curves(tmp_path)


def test_printed_reads_one_figure():
    text = "offset_after_one_mv = -0.25\noffset_after_zero_mv = 0.75\n"
    assert blocks.printed(text, "offset_after_zero_mv") == 0.75


@pytest.mark.parametrize("text", [
    "offset_after_one_mv = nan\n",
    "offset_after_one_mv = \n",
    "offset_after_one_mv = x1\n",
    "offset_after_one_mv = 1\noffset_after_one_mv = 2\n",
    "",
])
def test_printed_fails_on_a_missing_or_garbled_figure(text):
    with pytest.raises(blocks.BadRun):
        blocks.printed(text, "offset_after_one_mv")


@pytest.mark.parametrize("one, zero", [(-0.25, 0.75), (0.75, -0.25)])
def test_thresholds_keep_their_order_and_unit(one, zero):
    text = f"offset_after_one_mv = {one}\noffset_after_zero_mv = {zero}\n"
    assert blocks.thresholds(text) == pytest.approx((one * 1e-3, zero * 1e-3))


def test_deck_includes_the_corner_ahead_of_the_bench():
    text = blocks.deck("range", "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[1] == '.include "/corner/header.spice"'
    assert lines[2] == '.include "/corner/cells.spice"'
    assert "../spice/" not in text
    assert f".include {blocks.ROOT}/spice/fosca_integrator1.spice" in text
