"""Linear output range of an amplifier from a DC sweep of its differential input.

The range ends, on each side, where the incremental gain has fallen to half of its value at the
centre. As a post, reads range.txt from $SIGNOFF_DIR (the swept input, then out1, out2, cm1 and cm2, each
ota's differential output and output common mode) and prints, for each ota, the range a side (half
the differential output) at each end and the smaller of the two, and the incremental gain at fixed
output levels a side, the lower of the two sides at each. linear_range_v is the smaller of the two
otas' ranges.
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import BadTable

SHARE = 0.5
LEVELS = (0.1, 0.2, 0.25, 0.3, 0.35)


def incremental_gain(vin, vout):
    """(gain, centre index): d vout / d vin along a rising sweep, and the point nearest zero input."""
    if len(vin) < 5 or np.any(np.diff(vin) <= 0):
        raise BadTable("the sweep needs at least five rising points")
    gain = np.gradient(vout, vin)
    centre = int(np.argmin(np.abs(vin)))
    if gain[centre] <= 0:
        raise BadTable("the gain at the centre is not positive")
    return gain, centre


def gain_edges(vin, vout, share=SHARE):
    """(low, high): the outputs where d vout / d vin first falls below share of its centre value."""
    gain, centre = incremental_gain(vin, vout)
    limit = share * gain[centre]
    found = []
    for indices in (range(centre, -1, -1), range(centre, len(vin))):
        edge = next((index for index in indices if gain[index] < limit), None)
        if edge is None:
            raise BadTable("the gain never falls to its limit inside the sweep")
        found.append(float(vout[edge]))
    return found[0], found[1]


def gain_at_level(vin, vout, level):
    """The lower incremental gain of the two sides where the output first reaches level a side."""
    gain, centre = incremental_gain(vin, vout)
    sides = []
    for indices, sign in ((range(centre, -1, -1), -1), (range(centre, len(vin)), 1)):
        indices = list(indices)
        reached = next((step for step, index in enumerate(indices) if sign * vout[index] >= 2 * level), None)
        if reached is None or reached == 0:
            raise BadTable(f"the output does not pass {level:g} V a side inside the sweep")
        before, after = indices[reached - 1], indices[reached]
        share = (2 * level - sign * vout[before]) / (sign * vout[after] - sign * vout[before])
        sides.append(gain[before] + share * (gain[after] - gain[before]))
    return min(sides)


def level_name(level):
    return f"gain_0v{round(level * 100):02d}_db"


def main(folder):
    table = waveform.read(Path(folder) / "range.txt")
    vin = next(iter(table.values()))
    ranges = []
    for number in (1, 2):
        vout = waveform.column(table, f"out{number}")
        low, high = gain_edges(vin, vout)
        ranges.append(min(-low, high) / 2)
        print(f"ota{number}_range_low_v = {waveform.fmt(-low / 2)}")
        print(f"ota{number}_range_high_v = {waveform.fmt(high / 2)}")
        gain, centre = incremental_gain(vin, vout)
        print(f"ota{number}_gain_centre_db = {waveform.fmt(20 * np.log10(gain[centre]))}")
        for level in LEVELS:
            value = gain_at_level(vin, vout, level)
            if value <= 0:
                raise BadTable(f"the gain of ota {number} at {level:g} V a side is not positive")
            print(f"ota{number}_{level_name(level)} = {waveform.fmt(20 * np.log10(value))}")
        print(f"ota{number}_cm_out_v = {waveform.fmt(float(waveform.column(table, f'cm{number}')[centre]))}")
    print(f"linear_range_v = {waveform.fmt(min(ranges))}")


if __name__ == "__main__":
    waveform.run_post("range", main)
