"""Integrator outputs at the end of their integration phases, and the wrong-way kick within them."""

import numpy as np

from measure.waveform import BadTable, value_at


def phase_ends(time, values, ends, before=1e-9):
    """values `before` each end of an integration phase."""
    return np.array([value_at(time, values, end - before) for end in ends])


def settled_peak(time, values, ends, before=1e-9):
    """Largest magnitude of values at the ends of the integration phases."""
    if len(ends) == 0:
        raise BadTable("no integration phase ends")
    return float(np.abs(phase_ends(time, values, ends, before)).max())


def kick(time, values, starts, ends, before=1e-9):
    """Largest excursion past the start value against the direction of each phase's step.

    A phase whose output steps up from a to b and dips to a - k on the way gives k. Phases with no
    wrong-way excursion give 0.
    """
    if len(starts) == 0 or len(starts) != len(ends):
        raise BadTable("integration phase starts and ends do not pair")
    worst = 0.0
    for start, end in zip(starts, ends):
        if not start < end:
            raise BadTable(f"a phase ends at {end:g} s before it starts at {start:g} s")
        initial = value_at(time, values, start)
        step = value_at(time, values, end - before) - initial
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise BadTable(f"no time point between {start:g} and {end:g} s")
        excursion = -np.sign(step) * (values[inside] - initial)
        worst = max(worst, float(excursion.max()))
    return worst
