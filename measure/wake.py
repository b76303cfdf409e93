"""Wake-up from power-down: release to the first integration settled to 0.1%.

The first integration after run rises is judged against the same step (same x and y) taken later in
the same run, once bias and common mode are steady. If it is not within the band by the end of its
phase, it never settles, and wake_us is nan.

As a post, reads wake*.txt from $SIGNOFF_DIR (time, clk, pd, run, y, xmod.v1p, xmod.v1n) and prints, for each
run, wake_us, run_rise_us, first_error (the first integration's error at its phase end, as a share of
the step) and run_fall_ns (pd rising to run falling, at the end of the run).
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.settle import edges
from measure.waveform import BadTable

BAND = 1e-3
# The reference step starts at least this many periods after the first integration. In the wake
# runs at tt the y = 1 steps 5 and 8 periods after the first differed by 0.015 to 0.017%, and
# neither by more than that from the first, so bias and common mode are steady by then; the step
# still moves with v1's level.
STEADY_PERIODS = 4
Y_DELAY = 200e-9


def crossings(time, values, level):
    return edges(time, values, level)


def first_integration(time, clock, run, level, after):
    """(start, end) of the first phase 2 after run rises past `after`."""
    run_rise = [t for t in crossings(time, run, level)[0] if t > after]
    if not run_rise:
        raise BadTable("run never rises after the release")
    rising, falling = crossings(time, clock, level)
    starts = falling[falling > run_rise[0]]
    if not starts.size or not rising[rising > starts[0]].size:
        raise BadTable("no whole phase 2 after run rises")
    return run_rise[0], starts[0], rising[rising > starts[0]][0]


def reference_step(time, clock, y, v1, level, first_start, stop, bit):
    """The step of the last steady phase 2 before stop whose decision equals bit."""
    rising, falling = crossings(time, clock, level)
    period = np.median(np.diff(rising))
    chosen = None
    # half a period of slack, so an edge exactly STEADY_PERIODS later is not lost to rounding
    for start in falling[falling >= first_start + (STEADY_PERIODS - 0.5) * period]:
        ends = rising[rising > start]
        if not ends.size or ends[0] > stop or start + Y_DELAY > time[-1]:
            break
        if int(waveform.value_at(time, y, start + Y_DELAY) > level) == bit:
            chosen = (start, ends[0])
    if chosen is None:
        raise BadTable(f"no steady phase 2 with decision {bit} before {stop:g} s")
    start, end = chosen
    return waveform.value_at(time, v1, end - 1e-9) - waveform.value_at(time, v1, start)


def wake(time, clock, pd, run, y, v1, level):
    """(wake time or nan, run rise, error at the phase end as a share of the step) from the first release."""
    pd_rising, pd_falling = crossings(time, pd, level)
    if not pd_falling.size:
        raise BadTable("pd is never released")
    release = pd_falling[0]
    later = pd_rising[pd_rising > release]
    stop = later[0] if later.size else time[-1]
    run_rise, start, end = first_integration(time, clock, run, level, release)
    bit = int(waveform.value_at(time, y, start + Y_DELAY) > level)
    step = reference_step(time, clock, y, v1, level, start, stop, bit)
    target = waveform.value_at(time, v1, start) + step
    window = (time >= start) & (time <= end - 1e-9)
    error = np.abs(v1[window] - target)
    share = float(abs(waveform.value_at(time, v1, end - 1e-9) - target) / abs(step))
    if share > BAND:
        return float("nan"), run_rise - release, share
    outside = np.nonzero(error > BAND * abs(step))[0]
    if not outside.size:
        settled = start
    else:
        settled = time[window][min(outside[-1] + 1, window.sum() - 1)]
    return float(settled - release), run_rise - release, share


def run_fall(time, pd, run, level):
    """Delay from pd rising after the release to run falling, or nan where pd never rises again."""
    pd_rising, pd_falling = crossings(time, pd, level)
    if not pd_falling.size:
        raise BadTable("pd is never released")
    rises = pd_rising[pd_rising > pd_falling[0]]
    if not rises.size:
        return float("nan")
    falls = crossings(time, run, level)[1]
    falls = falls[falls > rises[0]]
    return float(falls[0] - rises[0]) if falls.size else float("nan")


def main(folder):
    tables = sorted(Path(folder).glob("wake*.txt"))
    if not tables:
        raise BadTable(f"no wake*.txt in {folder}")
    for path in tables:
        table = waveform.read(path)
        time = table["time"]
        clock = waveform.column(table, "clk")
        level = (clock.max() + clock.min()) / 2
        pd, run, y = (waveform.column(table, name) for name in ("pd", "run", "y"))
        v1 = waveform.column(table, "xmod.v1p") - waveform.column(table, "xmod.v1n")
        settled, rise, share = wake(time, clock, pd, run, y, v1, level)
        print(f"wake_us = {waveform.fmt(settled * 1e6)}")
        print(f"run_rise_us = {waveform.fmt(rise * 1e6)}")
        print(f"first_error = {waveform.fmt(share)}")
        print(f"run_fall_ns = {waveform.fmt(run_fall(time, pd, run, level) * 1e9)}")


if __name__ == "__main__":
    waveform.run_post("wake", main)
