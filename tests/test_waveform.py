import pytest

from measure import waveform


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    table = waveform.read(write(tmp_path, " time v(a) i(vdd)\n 0 1.0 -2e-6\n 1e-9 1.5 -3e-6\n"))
    assert list(table) == ["time", "v(a)", "i(vdd)"]
    assert waveform.column(table, "a")[1] == 1.5
    assert waveform.column(table, "vdd")[0] == -2e-6
    assert waveform.value_at(table["time"], table["v(a)"], 0.5e-9) == pytest.approx(1.25)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1 x\n", "time v(a)\n0 1 2\n", "time v(a)\n1 0\n0 1\n",
                                  "time v(a)\n0 nan\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(waveform.BadTable):
        waveform.read(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(waveform.BadTable):
        waveform.read(tmp_path / "absent.txt")


def test_missing_column_and_instant_fail(tmp_path):
    table = waveform.read(write(tmp_path, "time v(a)\n0 1\n1 2\n"))
    with pytest.raises(waveform.BadTable):
        waveform.column(table, "b")
    with pytest.raises(waveform.BadTable):
        waveform.value_at(table["time"], table["v(a)"], 2.0)


def test_fmt_of_nothing_is_nan():
    assert waveform.fmt(None) == "nan" and waveform.fmt(float("inf")) == "nan" and waveform.fmt(1.25) == "1.25"
