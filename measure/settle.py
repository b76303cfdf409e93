"""Settling of the first integrator from the start of its integration phase.

As a post, reads settle.txt from $SIGNOFF_DIR (time, clk, v1p, v1n, i(vdda) and the bias lines) and prints
settle_ns, the step, the bias switch-on and the largest kick on the bias lines.
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import BadTable

SETTLE_BAND = 1e-3
SWITCH_ON_SHARE = 0.9
BIAS_LINES = ("xint1.vbn", "xint1.vbp", "xint1.vcasn", "xint1.vcasp", "xint1.cmfb")


def edges(time, clock, level):
    """(rising, falling) crossing times of a clock, interpolated."""
    above = clock >= level
    found = {True: [], False: []}
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        span = clock[index + 1] - clock[index]
        found[bool(above[index + 1])].append(float(time[index] + (level - clock[index]) / span * (time[index + 1] - time[index])))
    return np.array(found[True]), np.array(found[False])


def longest_low(time, clock, level):
    """(start, end) of the longest interval in which the clock is low and rises again."""
    rising, falling = edges(time, clock, level)
    spans = [(rise - fall, fall, rise) for fall in falling for rise in rising[rising > fall][:1]]
    if not spans:
        raise BadTable("the clock never falls and rises again")
    _, start, end = max(spans)
    return start, end


def settle_time(time, values, start, end, band=SETTLE_BAND):
    """Time from start after which values stay within band times the step of their final value at end.

    Returns (settling time, step). The step is the value at end less the value at start.
    """
    if not time[0] <= start < end <= time[-1]:
        raise BadTable(f"the window {start:g} to {end:g} s lies outside the table")
    initial = waveform.value_at(time, values, start)
    final = waveform.value_at(time, values, end)
    step = final - initial
    if step == 0:
        raise BadTable("no step between the window's ends")
    inside = (time >= start) & (time <= end)
    outside = np.abs(values[inside] - final) > band * abs(step)
    if not outside.any():
        return 0.0, step
    last = np.nonzero(outside)[0][-1]
    times = time[inside]
    if last + 1 >= len(times):
        return end - start, step
    # interpolate the last exit from the band
    value, after = values[inside][last], values[inside][last + 1]
    edge = final + np.sign(value - final) * band * abs(step)
    share = (value - edge) / (value - after) if value != after else 1.0
    return float(times[last] + share * (times[last + 1] - times[last]) - start), step


def first_reach(time, values, start, target_time, share=SWITCH_ON_SHARE):
    """Time from start until values first reach share of their change from start to target_time."""
    initial = waveform.value_at(time, values, start)
    target = waveform.value_at(time, values, target_time)
    goal = initial + share * (target - initial)
    window = (time >= start) & (time <= target_time)
    reached = np.nonzero(np.sign(target - initial) * (values[window] - goal) >= 0)[0]
    if not reached.size:
        raise BadTable("the values never reach their goal")
    return float(time[window][reached[0]] - start)


def largest_kick(time, values, start, stop):
    """Largest excursion of values in (start, stop) from their value at start."""
    initial = waveform.value_at(time, values, start)
    window = (time >= start) & (time <= stop)
    return float(np.abs(values[window] - initial).max())


def main(folder):
    table = waveform.read(Path(folder) / "settle.txt")
    time = table["time"]
    clock = waveform.column(table, "clk")
    level = (clock.max() + clock.min()) / 2
    start, end = longest_low(time, clock, level)
    v1 = waveform.column(table, "v1p") - waveform.column(table, "v1n")
    settling, step = settle_time(time, v1, start, end - 1e-9)
    supply = -waveform.column(table, "vdda")
    switch_on = first_reach(time, supply, start - 2e-9, start + 150e-9)
    kick = max(largest_kick(time, waveform.column(table, name), start - 2e-9, start + 200e-9) for name in BIAS_LINES)
    print(f"settle_ns = {waveform.fmt(settling * 1e9)}")
    print(f"step_v = {waveform.fmt(step)}")
    print(f"phase_ns = {waveform.fmt((end - start) * 1e9)}")
    print(f"switch_on_ns = {waveform.fmt(switch_on * 1e9)}")
    print(f"bias_kick_mv = {waveform.fmt(kick * 1e3)}")


if __name__ == "__main__":
    waveform.run_post("settle", main)
