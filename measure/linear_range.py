"""Linear output range of an amplifier from a DC sweep of its differential input.

The range ends, on each side, where the incremental gain has fallen to half of its value at the
centre. As a post, reads range.txt from $SIGNOFF_DIR (the swept input, vout and vocm) and prints
the range a side (half the differential output) at each end and the smaller of the two.
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import BadTable

SHARE = 0.5


def gain_edges(vin, vout, share=SHARE):
    """(low, high): the outputs where d vout / d vin first falls below share of its centre value."""
    if len(vin) < 5 or np.any(np.diff(vin) <= 0):
        raise BadTable("the sweep needs at least five rising points")
    gain = np.gradient(vout, vin)
    centre = int(np.argmin(np.abs(vin)))
    if gain[centre] <= 0:
        raise BadTable("the gain at the centre is not positive")
    limit = share * gain[centre]
    found = []
    for indices in (range(centre, -1, -1), range(centre, len(vin))):
        edge = next((index for index in indices if gain[index] < limit), None)
        if edge is None:
            raise BadTable("the gain never falls to its limit inside the sweep")
        found.append(float(vout[edge]))
    return found[0], found[1]


def main(folder):
    table = waveform.read(Path(folder) / "range.txt")
    vin = next(iter(table.values()))
    vout = waveform.column(table, "vout")
    low, high = gain_edges(vin, vout)
    print(f"range_low_v = {waveform.fmt(-low / 2)}")
    print(f"range_high_v = {waveform.fmt(high / 2)}")
    print(f"linear_range_v = {waveform.fmt(min(-low, high) / 2)}")
    centre = int(np.argmin(np.abs(vin)))
    print(f"gain_centre_db = {waveform.fmt(20 * np.log10(np.gradient(vout, vin)[centre]))}")
    print(f"cm_out_v = {waveform.fmt(float(waveform.column(table, 'vocm')[centre]))}")


if __name__ == "__main__":
    waveform.run_post("range", main)
