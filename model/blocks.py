"""Block figures for the model, from the project's own benches simulated at one corner.

Each deck of benches/ is run as it stands, with the corner's header and netlist included in place
of the cells that signoff would supply.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from measure import settle, waveform
from measure.waveform import BadTable

ROOT = Path(__file__).resolve().parent.parent

# The first integration's phase ends when p2 opens, a gate delay after the clock rises 250 ns
# after its fall. The shortfall is read 5 ns earlier, which errs on the long side.
INTEGRATION = 245e-9

FAILURES = ("error", "fatal")


class BadRun(Exception):
    pass


def deck(name, header, netlist):
    """The bench's deck with the corner's models and cells included and its own paths made whole."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    body = body.replace("../spice/", f"{ROOT}/spice/")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def simulate(name, folder, header, netlist):
    """Run one deck in its own folder under folder; returns (that folder, ngspice's output)."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(deck(name, header, netlist))
    with open(where / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT)
    text = (where / "run.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.strip().lower().startswith(FAILURES)
              or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or failed:
        raise BadRun(f"{name}: ngspice failed (exit {done.returncode}): {failed[:2]}")
    return where, text


def printed(text, name):
    """The number that a deck echoed as 'name = value'; a missing or non-finite one raises."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BadRun(f"{name}: printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BadRun(f"{name}: {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise BadRun(f"{name}: {value}")
    return value


def rising_run(inputs, outputs):
    """The run of points about the centre over which the output rises, as a model curve.

    Deep in clipping the output can stall or step back by the simulator's tolerance, which no
    amplifier does, so those points are left out.
    """
    centre = int(np.argmin(np.abs(inputs)))
    rising = np.diff(outputs) > 0
    low = centre
    while low > 0 and rising[low - 1]:
        low -= 1
    high = centre
    while high < len(outputs) - 1 and rising[high]:
        high += 1
    if high - low < 4:
        raise BadTable("the output rises over fewer than five points about the centre")
    return {"input_v": list(inputs[low:high + 1]), "output_v": list(outputs[low:high + 1])}


def ota_curves(folder):
    """Both otas' sweeps from the range bench, differential input against output in volts."""
    table = waveform.read(Path(folder) / "range.txt")
    inputs = next(iter(table.values()))
    return tuple(rising_run(inputs, waveform.column(table, name)) for name in ("out1", "out2"))


def settle_error(folder, integration=INTEGRATION):
    """The settle bench's shortfall of the first integration at the end of a normal phase.

    The measured step runs on a stretched phase, so its value at the stretch's end is the settled
    one. The shortfall is (final - value at the normal phase's end) / step, negative for a step
    that passes its final value.
    """
    table = waveform.read(Path(folder) / "settle.txt")
    time = table["time"]
    clock = waveform.column(table, "clk")
    v1 = waveform.column(table, "v1p") - waveform.column(table, "v1n")
    start, end = settle.longest_low(time, clock, (clock.max() + clock.min()) / 2)
    if end - start <= integration:
        raise BadTable("the stretched phase is no longer than a normal one")
    initial = waveform.value_at(time, v1, start)
    final = waveform.value_at(time, v1, end)
    if final == initial:
        raise BadTable("no step in the stretched phase")
    return (final - waveform.value_at(time, v1, start + integration)) / (final - initial)


def thresholds(text):
    """The comparator bench's thresholds after a 1 and after a 0, in differential volts."""
    return printed(text, "offset_after_one_mv") * 1e-3, printed(text, "offset_after_zero_mv") * 1e-3


def measure(folder, header, netlist, temp_c, settling=True, comparator=True, noise=True):
    """The model's parameters at one corner, from the range, settle and comparator benches.

    A figure left out is taken as ideal.
    """
    where, text = simulate("range", folder, header, netlist)
    first, second = ota_curves(where)
    found = {
        "temp_c": float(temp_c), "ota1": first, "ota2": second, "settle_error": 0.0,
        "threshold_after_one_v": 0.0, "threshold_after_zero_v": 0.0, "ota_noise_v": 0.0,
    }
    if noise:
        found["ota_noise_v"] = printed(text, "ota_noise_estimate_uv") * 1e-6
    if settling:
        where, _ = simulate("settle", folder, header, netlist)
        found["settle_error"] = settle_error(where)
    if comparator:
        _, text = simulate("comparator", folder, header, netlist)
        found["threshold_after_one_v"], found["threshold_after_zero_v"] = thresholds(text)
    return found
