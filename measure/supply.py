"""Average supply current over whole clock periods while the modulator converts.

As a post, reads supply.txt from $SIGNOFF_DIR (time, i(vdd), run, clk) and prints idd_avg_ua, the
average current drawn from the supply over the last PERIODS whole periods, which must lie where run
is high.
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.settle import edges
from measure.waveform import BadTable

PERIODS = 10


def average_current(time, current, run, clock, level, periods=PERIODS):
    """Mean of -current (a source's current is negative while it delivers) over the last whole periods.

    The window runs from a rising clock edge to the rising edge `periods` later, and run must be high
    throughout.
    """
    rising, _ = edges(time, clock, level)
    if len(rising) < periods + 1:
        raise BadTable(f"fewer than {periods} whole clock periods")
    start, stop = rising[-periods - 1], rising[-1]
    window = (time >= start) & (time <= stop)
    if np.any(run[window] < level):
        raise BadTable("run is not high over the averaging window")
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
    print(f"idd_avg_ua = {waveform.fmt(average_current(time, current, run, clock, level) * 1e6)}")


if __name__ == "__main__":
    waveform.run_post("supply", main)
