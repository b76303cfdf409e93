"""Decisions of the comparator that go against its input.

The comparator decides on the second integrator's output v2 (v2p - v2n) just after each falling
clock edge, and y = 1 means v2 > 0. A decision against its input on more than a few millivolts is
no offset that the schematic has: it is the simulator's, a time step that reversed or flipped the
latch (doc/failures.rst, Modulator). The dc bench prints how many there were and the largest input
that was decided the wrong way. In a mismatch sample the comparator's own offset, some millivolts,
shows here too, so the row that gates on the count judges the nominal runs only.
"""

import numpy as np

from measure.waveform import BadTable

LEVEL = 5e-3


def against_input(time, v2, decided_at, bits, level=LEVEL):
    """(count, largest |v2| in V) of decisions whose bit disagrees with v2's sign beyond `level`.

    decided_at holds the instants at which the comparator samples v2, bits the decision taken at
    each. Instants outside the table raise BadTable.
    """
    decided_at = np.asarray(decided_at, dtype=float)
    bits = np.asarray(bits)
    if decided_at.shape != bits.shape:
        raise BadTable(f"{decided_at.size} decision instants against {bits.size} bits")
    if not decided_at.size:
        raise BadTable("no decisions")
    if decided_at[0] < time[0] or decided_at.max() > time[-1]:
        raise BadTable(f"a decision instant lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    inputs = np.interp(decided_at, time, v2)
    wrong = ((inputs > 0) != (bits == 1)) & (np.abs(inputs) > level)
    return int(wrong.sum()), float(np.abs(inputs[wrong]).max()) if wrong.any() else 0.0


def flips(time, y, level, held_from, held_to):
    """How many of the intervals (held_from[k], held_to[k]) see y cross level.

    y must hold its decision from the instant the bit is read until the next decision, through the
    rising clock edge and the comparator's reset. A crossing there is the simulator's, a step that
    let the SR latch settle in its other state. Intervals outside the table raise BadTable.
    """
    held_from = np.asarray(held_from, dtype=float)
    held_to = np.asarray(held_to, dtype=float)
    if held_from.shape != held_to.shape:
        raise BadTable(f"{held_from.size} interval starts against {held_to.size} ends")
    if not held_from.size:
        raise BadTable("no intervals")
    if np.any(held_to <= held_from):
        raise BadTable("an interval ends before it starts")
    if held_from.min() < time[0] or held_to.max() > time[-1]:
        raise BadTable(f"an interval lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    above = y > level
    count = 0
    for start, end in zip(held_from, held_to):
        inside = (time > start) & (time < end)
        states = np.concatenate(([np.interp(start, time, y) > level], above[inside], [np.interp(end, time, y) > level]))
        count += bool(np.any(states != states[0]))
    return count
