"""Ones-density of the bitstream, sampled once a clock inside the window where y is valid."""

import numpy as np

from measure.waveform import BadTable


def rising_crossing(time, values, level, after=0.0):
    """First time after `after` at which values rises through level, interpolated."""
    above = values >= level
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        if time[index + 1] > after:
            span = values[index + 1] - values[index]
            return float(time[index] + (level - values[index]) / span * (time[index + 1] - time[index]))
    raise BadTable(f"nothing rises through {level:g} after {after:g} s")


def sample_bits(time, y, level, instants):
    """1 where y is above level at each instant, else 0. An instant outside the table raises BadTable."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise BadTable(f"a sampling instant lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    return (np.interp(instants, time, y) > level).astype(int)


def sampling_instants(run_rise, first_rise, period, high, count, delay):
    """Instants `delay` after each falling clock edge, from the first one after run rises.

    The clock rises at first_rise + k period and falls `high` later.
    """
    first_fall = first_rise + high
    k = int(np.ceil((run_rise - first_fall) / period))
    falls = first_fall + period * (k + np.arange(count))
    return falls + delay


def density_error(bits, dc):
    """Distance of the ones-density from the ideal (1 + dc) / 2, in units of full scale ones-density."""
    if len(bits) == 0:
        raise BadTable("no bits")
    return abs(float(np.mean(bits)) - (1 + dc) / 2)
