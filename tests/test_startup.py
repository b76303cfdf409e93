import math

import numpy as np
import pytest

from measure import startup
from measure.waveform import BadTable

FINAL = 1e-6
RELEASE = 2e-6


def first_order(tau, start=RELEASE, end=6e-6, count=60001):
    time = np.linspace(0, end, count)
    current = np.where(time < start, 0.0, FINAL * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))
    return time, current


def test_first_order_rise_settles_in_ln_20_tau():
    time, current = first_order(30e-9)
    settled = startup.settle_time(time, current, FINAL)
    assert settled - RELEASE == pytest.approx(30e-9 * math.log(20), rel=0.01)


def test_twice_the_time_constant_takes_twice_as_long():
    short = startup.settle_time(*first_order(30e-9), FINAL) - RELEASE
    long = startup.settle_time(*first_order(60e-9), FINAL) - RELEASE
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_ringing_takes_the_last_of_several_exits():
    time = np.linspace(0, 6e-6, 600001)
    t = np.clip(time - RELEASE, 0, None)
    current = np.where(time < RELEASE, 0.0, FINAL * (1 - np.exp(-t / 100e-9) * np.cos(2 * np.pi * t / 80e-9)))
    outside = np.abs(current - FINAL) > 0.05 * FINAL
    exits = np.count_nonzero(outside[:-1] & ~outside[1:])
    assert exits >= 3
    settled = startup.settle_time(time, current, FINAL)
    assert settled == pytest.approx(time[np.nonzero(outside)[0][-1]], abs=2e-11)
    assert settled - RELEASE > 100e-9 * math.log(20) * 0.8


def test_band_follows_a_moving_target():
    time = np.linspace(0, 1e-6, 10001)
    target = FINAL * (0.5 + time / 2e-6)
    current = target * (1 - np.exp(-time / 20e-9))
    assert startup.settle_time(time, current, target) == pytest.approx(20e-9 * math.log(20), rel=0.01)


def test_unsettled_end_gives_none_and_no_exit_gives_the_start():
    time = np.linspace(0, 1e-6, 1001)
    assert startup.settle_time(time, np.where(time < 0.9e-6, FINAL, 0.5 * FINAL), FINAL) is None
    assert startup.settle_time(time, np.full_like(time, FINAL), FINAL) == 0.0


def test_latest_takes_the_slower_output_in_either_order():
    assert startup.latest([100e-9, 300e-9]) == 300e-9
    assert startup.latest([300e-9, 100e-9]) == 300e-9
    assert startup.latest([None, 100e-9]) is None


def released(taus, count=60001):
    time = np.linspace(0, 6e-6, count)
    pd = np.clip((RELEASE + 1e-9 - time) / 1e-9, 0, 1) * 1.8
    currents = [first_order(tau, RELEASE + 0.5e-9, count=count)[1] for tau in taus]
    return time, pd, currents


@pytest.mark.parametrize("taus", [(30e-9, 60e-9), (60e-9, 30e-9)])
def test_release_counts_from_half_swing_and_takes_the_slower_output(taus):
    time, pd, currents = released(taus)
    start, finals, release = startup.release_start(time, pd, currents)
    assert release == pytest.approx(RELEASE + 0.5e-9, abs=1e-11)
    assert start == pytest.approx(60e-9 * math.log(20), rel=0.01)
    assert finals == pytest.approx([FINAL, FINAL], rel=1e-3)


def ramp(kick_supply, tau=20e-9, slope=0.1, ramp_time=10e-6, final_supply=1.8, end=16e-6, count=160001):
    """A core whose steady current rises with the supply and which jumps to it when the supply reaches kick_supply."""
    time = np.linspace(0, end, count)
    supply = np.clip(time / ramp_time, 0, 1) * final_supply
    sweep = np.linspace(0, final_supply, 361)
    steady_of = lambda v: FINAL * np.clip(v / 0.8, 0, 1) * (1 + slope * (v - final_supply))
    kick = kick_supply / final_supply * ramp_time
    settle = 1 - np.exp(-np.clip(time - kick, 0, None) / tau)
    current = np.where(time < kick, 0.0, steady_of(supply) * settle)
    return time, supply, current, sweep, steady_of(sweep)


def test_ramp_jump_is_timed_from_the_core_leaving_zero():
    time, supply, current, sweep, steady = ramp(1.0)
    start, counted = startup.ramp_start(time, supply, [current, current], sweep, [steady, steady])
    assert start == pytest.approx(20e-9 * (math.log(20) - math.log(1 / 0.95)), rel=0.03)
    assert counted == pytest.approx(1.0, abs=0.01)


def test_ramp_start_after_the_ramp_counts_from_the_ramp_end():
    time, supply, current, sweep, steady = ramp(1.8 * 1.05)
    start, counted = startup.ramp_start(time, supply, [current, current], sweep, [steady, steady])
    assert start == pytest.approx(0.5e-6 + 20e-9 * math.log(20), rel=0.02)
    assert counted == pytest.approx(1.8, abs=1e-3)


def test_ramp_takes_the_slower_output_in_either_order():
    time, supply, fast, sweep, steady = ramp(1.0)
    slow = ramp(1.0, tau=40e-9)[2]
    first, _ = startup.ramp_start(time, supply, [fast, slow], sweep, [steady, steady])
    second, _ = startup.ramp_start(time, supply, [slow, fast], sweep, [steady, steady])
    assert first == second == pytest.approx(40e-9 * (math.log(20) - math.log(1 / 0.95)), rel=0.03)


def test_ramp_core_that_never_starts_gives_none():
    time, supply, current, sweep, steady = ramp(1.0)
    stuck = np.full_like(current, 1e-12)
    assert startup.ramp_start(time, supply, [stuck, current], sweep, [steady, steady]) == (None, None)


def write_tables(folder, time, pd, released, supply, ramped, sweep, swept, supply_current):
    rows = np.column_stack([time, pd, supply, *released, *ramped, -supply_current])
    header = "time v(pda) v(vddb) i(vma1) i(vma2) i(vmb1) i(vmb2) i(vdda)"
    np.savetxt(folder / "startup.txt", rows, header=header, comments="")
    np.savetxt(folder / "startup_dc.txt", np.column_stack([sweep, *swept]), header="v-sweep i(vmb1) i(vmb2)", comments="")


def test_main_prints_currents_as_information(tmp_path, capsys):
    time, supply, current, sweep, steady = ramp(1.0, count=16001)
    pd = np.clip((RELEASE + 1e-9 - time) / 1e-9, 0, 1) * 1.8
    release = first_order(50e-9, RELEASE + 0.5e-9, end=16e-6, count=16001)[1]
    supply_current = np.where(time < RELEASE, 1e-11, 4 * FINAL)
    write_tables(tmp_path, time, pd, [release, release], supply, [current, current], sweep, [steady, steady], supply_current)
    startup.main(tmp_path)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("start_ns"))
    assert float(lines["idd_ua"]) == pytest.approx(4.0, rel=1e-3)
    assert float(lines["idd_pd_na"]) == pytest.approx(0.01, rel=1e-3)
    assert float(lines["iref_ua"]) == pytest.approx(1.0, rel=1e-3)


def test_main_start_values(tmp_path, capsys):
    time, supply, current, sweep, steady = ramp(1.0, count=16001)
    pd = np.clip((RELEASE + 1e-9 - time) / 1e-9, 0, 1) * 1.8
    release = first_order(50e-9, RELEASE + 0.5e-9, end=16e-6, count=16001)[1]
    write_tables(tmp_path, time, pd, [release, release], supply, [current, current], sweep, [steady, steady], 4 * release)
    startup.main(tmp_path)
    starts = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if line.startswith("start_ns")]
    assert starts[0] == pytest.approx(50 * math.log(20), rel=0.02)
    assert starts[1] == pytest.approx(20 * (math.log(20) - math.log(1 / 0.95)), rel=0.05)


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(BadTable):
        startup.main(tmp_path)
    (tmp_path / "startup.txt").write_text("time v(pda)\n0 1.8\n1e-9 x\n")
    (tmp_path / "startup_dc.txt").write_text("v-sweep i(vmb1) i(vmb2)\n0 0 0\n0.1 1e-7 1e-7\n")
    with pytest.raises(BadTable):
        startup.main(tmp_path)


def test_missing_column_fails(tmp_path):
    time, supply, current, sweep, steady = ramp(1.0, count=16001)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, supply, current]), header="time v(vddb) i(vmb1)", comments="")
    np.savetxt(tmp_path / "startup_dc.txt", np.column_stack([sweep, steady]), header="v-sweep i(vmb1)", comments="")
    with pytest.raises(BadTable):
        startup.main(tmp_path)
