"""Loop gain by Tian's method from the two probe runs of the ota_ac bench.

The voltage run gives va on the ota side of the series probe and vb on its load side; the
current run gives ib, the share of the current injected on the ota side that flows on into
the load. Negative feedback shows as a positive real loop gain at low frequency.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import BadTable, column, fmt, read

VCM_TOLERANCE = 0.020

# ota: (integrating, holding) configurations of the bench, by probe mode
CONFIGS = {
    1: {"differential": ("int1d", "hold1d"), "common": ("int1c", "hold1c")},
    2: {"differential": ("int2d", "hold2d"), "common": ("int2c", "hold2c")},
}


class NotNegativeFeedback(ValueError):
    pass


def loop_gain(va, vb, ib):
    """Tian's loop gain, written through the voltage and current return ratios."""
    va, vb, ib = (np.asarray(x, dtype=complex) for x in (va, vb, ib))
    if np.any(vb == 0) or np.any(ib == 0):
        raise BadTable("a probe quantity is exactly zero")
    voltage_ratio = -va / vb
    current_ratio = (1 - ib) / ib
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def dc_gain_db(gain):
    """Loop gain at the lowest frequency of the sweep, in dB.

    There the bench's 1 GOhm resistors close each loop with unity feedback, so this is the
    ota's DC gain.
    """
    return 20 * math.log10(abs(gain[0]))


def unwrapped_phase_deg(gain):
    """Phase that starts at the principal value of the lowest frequency; negative feedback required."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise NotNegativeFeedback(f"low-frequency loop phase is {phase[0]:.1f} deg")
    return phase


def crossings(frequency, gain):
    """Unity-gain frequencies and the phase there, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    phase = unwrapped_phase_deg(gain)
    level = np.log(np.abs(gain))
    logf = np.log(frequency)
    found = []
    for i in range(len(level) - 1):
        low, high = level[i], level[i + 1]
        if low == 0 or low * high < 0:
            share = 0.0 if low == 0 else low / (low - high)
            where = logf[i] + share * (logf[i + 1] - logf[i])
            found.append((math.exp(where), phase[i] + share * (phase[i + 1] - phase[i])))
    return found


def phase_margin(frequency, gain):
    """(margin in deg, unity-gain frequency) at the worst unity-gain crossing, or (nan, nan) without one.

    The phase lag at a crossing is taken modulo 360 deg, because the bench's DC paths can turn the
    phase by a full circle at low frequency while the loop gain is still far above one.
    """
    found = crossings(frequency, gain)
    if not found:
        return math.nan, math.nan
    margins = [(180 - (-phase) % 360, where) for where, phase in found]
    return min(margins)


def worst(*margins):
    """The smallest margin; nan if any is nan, because a missing margin is never the better one."""
    if any(math.isnan(m) for m in margins):
        return math.nan
    return min(margins)


def probe_gain(voltage_table, current_table, tag):
    """Complex loop gain of one bench configuration."""
    va = column(voltage_table, f"va_re_{tag}") + 1j * column(voltage_table, f"va_im_{tag}")
    vb = column(voltage_table, f"vb_re_{tag}") + 1j * column(voltage_table, f"vb_im_{tag}")
    ib = column(current_table, f"ib_re_{tag}") + 1j * column(current_table, f"ib_im_{tag}")
    return loop_gain(va, vb, ib)


def sweep(folder):
    voltage_table = read(Path(folder) / "tian_v.txt")
    current_table = read(Path(folder) / "tian_i.txt")
    frequency = column(voltage_table, "frequency")
    if len(frequency) < 10 or not np.array_equal(frequency, column(current_table, "frequency")):
        raise BadTable("the two probe runs do not share one frequency sweep")
    if frequency[0] <= 0:
        raise BadTable("the sweep must start above 0 Hz")
    return frequency, voltage_table, current_table


def margin_or_nan(frequency, gain):
    try:
        return phase_margin(frequency, gain)
    except NotNegativeFeedback as error:
        print(f"# {error}", file=sys.stderr)
        return math.nan, math.nan


def figures(folder):
    """Lines 'name = value' for both otas, and the output common-mode errors."""
    frequency, voltage_table, current_table = sweep(folder)
    lines = []
    for ota, modes in CONFIGS.items():
        integrate, hold = (probe_gain(voltage_table, current_table, tag) for tag in modes["differential"])
        cm_integrate, cm_hold = (probe_gain(voltage_table, current_table, tag) for tag in modes["common"])
        pm_integrate, ugf_integrate = margin_or_nan(frequency, integrate)
        pm_hold, ugf_hold = margin_or_nan(frequency, hold)
        pm_cm_integrate, ugf_cm_integrate = margin_or_nan(frequency, cm_integrate)
        pm_cm_hold, ugf_cm_hold = margin_or_nan(frequency, cm_hold)
        lines += [
            f"gain_db = {fmt(dc_gain_db(integrate))}",
            f"pm_integrate_deg = {fmt(pm_integrate)}",
            f"pm_hold_deg = {fmt(pm_hold)}",
            f"pm_cm_deg = {fmt(worst(pm_cm_integrate, pm_cm_hold))}",
            f"gain_hold_db = {fmt(dc_gain_db(hold))}",
            f"pm_cm_integrate_deg = {fmt(pm_cm_integrate)}",
            f"pm_cm_hold_deg = {fmt(pm_cm_hold)}",
            f"ugf_integrate_mhz = {fmt(ugf_integrate / 1e6)}",
            f"ugf_hold_mhz = {fmt(ugf_hold / 1e6)}",
            f"ugf_cm_integrate_mhz = {fmt(ugf_cm_integrate / 1e6)}",
            f"ugf_cm_hold_mhz = {fmt(ugf_cm_hold / 1e6)}",
        ]
    operating = read(Path(folder) / "ota_op.txt")
    errors = []
    for modes in CONFIGS.values():
        for tags in modes.values():
            for tag in tags:
                level = float(column(operating, f"cm_out_{tag}")[0])
                reference = float(column(operating, f"vcm_{tag}")[0])
                lines.append(f"cm_out_v = {fmt(level)}")
                if not abs(level - reference) <= VCM_TOLERANCE:
                    errors.append(f"{tag}: output common mode {level:.4f} V against {reference:.4f} V")
    return lines, errors


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    lines, errors = figures(folder)
    print("\n".join(lines))
    if errors:
        raise SystemExit("output common mode off vcm by more than 20 mV: " + "; ".join(errors))


if __name__ == "__main__":
    main()
