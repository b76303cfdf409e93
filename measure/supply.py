"""Supply current of the modulator while it converts and in power-down.

As a post, reads supply.txt from $SIGNOFF_DIR (time, i(vdd), run, clk, pd) and prints idd_avg_ua, the
average current drawn from the supply over the last PERIODS whole periods before pd rises, which
must lie where run is high, and idd_pd_na, the current SLEEP after pd rises.
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.density import rising_crossing
from measure.settle import edges
from measure.waveform import BadTable

PERIODS = 10
SLEEP = 1e-6
# The power-down current is averaged over one clock period about its instant, because the
# bench's clock keeps running and its edges couple into the supply.
SPAN = 500e-9


def average_current(time, current, run, clock, level, periods=PERIODS, until=None):
    """Mean of -current (a source's current is negative while it delivers) over the last whole periods.

    The window runs from a rising clock edge to the rising edge `periods` later, the last one at or
    before until (the table's end if None), and run must be high throughout.
    """
    rising, _ = edges(time, clock, level)
    if until is not None:
        rising = rising[rising <= until]
    if len(rising) < periods + 1:
        raise BadTable(f"fewer than {periods} whole clock periods")
    start, stop = rising[-periods - 1], rising[-1]
    window = (time >= start) & (time <= stop)
    if np.any(run[window] < level):
        raise BadTable("run is not high over the averaging window")
    inside = np.concatenate(([start], time[window], [stop]))
    values = np.interp(inside, time, -current)
    return float(np.trapezoid(values, inside) / (stop - start))


def powerdown_current(time, current, sleep, after=SLEEP, span=SPAN):
    """Mean of -current over span about the instant `after` past pd's rise at sleep."""
    start, stop = sleep + after - span / 2, sleep + after + span / 2
    if not time[0] <= start < stop <= time[-1]:
        raise BadTable(f"the table ends before {stop:g} s")
    window = (time >= start) & (time <= stop)
    inside = np.concatenate(([start], time[window], [stop]))
    values = np.interp(inside, time, -current)
    return float(np.trapezoid(values, inside) / (stop - start))


def main(folder):
    table = waveform.read(Path(folder) / "supply.txt")
    time = table["time"]
    clock = waveform.column(table, "clk")
    level = (clock.max() + clock.min()) / 2
    current = waveform.column(table, "vdd")
    run = waveform.column(table, "run")
    sleep = rising_crossing(time, waveform.column(table, "pd"), level)
    print(f"idd_avg_ua = {waveform.fmt(average_current(time, current, run, clock, level, until=sleep) * 1e6)}")
    print(f"idd_pd_na = {waveform.fmt(powerdown_current(time, current, sleep) * 1e9)}")


if __name__ == "__main__":
    waveform.run_post("supply", main)
