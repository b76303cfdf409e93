"""Start-up time of the bias core, from power-down release and from a supply ramp.

As a post, reads startup.txt (transient: pd of the released copy, supply of the ramped copy, the
output currents of both copies and the released copy's supply current) and startup_dc.txt (the ramped
copy's output currents swept over its supply) from $SIGNOFF_DIR.
"""

from pathlib import Path

import numpy as np

from measure import waveform
from measure.waveform import BadTable

BAND = 0.05
LEFT = 0.05
JUDGED = 0.1
FINAL_SPAN = 500e-9
IDLE_SPAN = 500e-9
IDLE_GUARD = 20e-9


def final_value(time, values, span=FINAL_SPAN):
    """Mean over the last span of the table."""
    if time[-1] - time[0] <= span:
        raise BadTable(f"the table is shorter than {span:g} s")
    return float(values[time >= time[-1] - span].mean())


def settle_time(time, values, target, band=BAND):
    """Instant after which values stay within band of target, a number or an array like values.

    The last exit from the band is interpolated. The first instant of the table when the values never
    leave the band, and None when they end outside it.
    """
    target = np.broadcast_to(np.asarray(target, dtype=float), values.shape)
    width = band * np.abs(target)
    error = np.abs(values - target)
    outside = error > width
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    last = np.nonzero(outside)[0][-1]
    before = error[last] - width[last]
    after = error[last + 1] - width[last + 1]
    share = before / (before - after)
    return float(time[last] + share * (time[last + 1] - time[last]))


def crossing(time, values, level, rising):
    """First instant at which values pass level upward (rising) or downward, interpolated, or None."""
    above = values >= level
    passes = ~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]
    found = np.nonzero(passes)[0]
    if not found.size:
        return None
    index = found[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def latest(times):
    """Largest of the times, or None if any is missing."""
    return None if any(time is None for time in times) else max(times)


def release_start(time, pd, currents):
    """(start time, final currents, release instant) for a core released from power-down.

    The time counts from pd falling through half its swing to the slower output's last exit from 5%
    of its final value.
    """
    release = crossing(time, pd, (pd.max() + pd.min()) / 2, rising=False)
    if release is None:
        raise BadTable("pd never falls")
    finals = [final_value(time, current) for current in currents]
    settled = latest([settle_time(time, current, final) for current, final in zip(currents, finals)])
    return (None if settled is None else settled - release), finals, release


def ramp_start(time, supply, currents, sweep, swept):
    """(start time, supply at the instant counted from) for a core powered by a supply ramp.

    While the supply rises the current should follow its steady value at the present supply (the
    swept current), not the value it will have at the end, so the band is 5% of that steady value,
    judged where the supply can hold a tenth of the final current, since below that leakage sets the
    current. The time counts from the earlier of the current first reaching 5% of its final value
    and the supply reaching its final value. It is that of the slower output, and None when an
    output never leaves zero or ends outside the band.
    """
    if np.any(np.diff(sweep) <= 0):
        raise BadTable("the supply sweep does not rise")
    ramp_end = crossing(time, supply, supply[-1] - 1e-3, rising=True)
    if ramp_end is None:
        raise BadTable("the supply never reaches its final value")
    starts, supplies = [], []
    for current, steady in zip(currents, swept):
        final = final_value(time, current)
        if final <= 0:
            return None, None
        target = np.interp(supply, sweep, steady)
        judged = target >= JUDGED * final
        left = crossing(time, current, LEFT * final, rising=True)
        if left is None or not judged.any():
            return None, None
        first = np.nonzero(judged)[0][0]
        settled = settle_time(time[first:], current[first:], target[first:])
        if settled is None:
            return None, None
        counted = min(left, ramp_end)
        starts.append(settled - counted)
        supplies.append(float(np.interp(counted, time, supply)))
    return max(starts), max(supplies)


def main(folder):
    folder = Path(folder)
    table = waveform.read(folder / "startup.txt")
    sweep = waveform.read(folder / "startup_dc.txt")
    time = table["time"]

    released = [waveform.column(table, name) for name in ("vma1", "vma2")]
    start, finals, release = release_start(time, waveform.column(table, "pda"), released)
    print(f"start_ns = {waveform.fmt(None if start is None else start * 1e9)}")

    ramped = [waveform.column(table, name) for name in ("vmb1", "vmb2")]
    swept = [waveform.column(sweep, name) for name in ("vmb1", "vmb2")]
    start, counted = ramp_start(time, waveform.column(table, "vddb"), ramped, waveform.column(sweep, "v-sweep"), swept)
    print(f"start_ns = {waveform.fmt(None if start is None else start * 1e9)}")
    print(f"start_vdd_v = {waveform.fmt(counted)}")

    for final in finals:
        print(f"iref_ua = {waveform.fmt(final * 1e6)}")
    supply = -waveform.column(table, "vdda")
    idle = (time > release - IDLE_SPAN) & (time < release - IDLE_GUARD)
    if not idle.any():
        raise BadTable("no power-down interval before the release")
    print(f"idd_ua = {waveform.fmt(final_value(time, supply) * 1e6)}")
    print(f"idd_pd_na = {waveform.fmt(float(supply[idle].mean()) * 1e9)}")


if __name__ == "__main__":
    waveform.run_post("startup", main)
