"""Writes the decimator's bitstream cases beside this file: python3 tests/cases/decimator/generate.py"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from model import decimator, loop  # noqa: E402

FOLDER = Path(__file__).resolve().parent
IDLE = 6
CLOCKS = 3100


def modulated(x):
    return (loop.simulate(x).bits > 0).astype(int)


def record(*stretches, idle_bit=0):
    """run and y from (low clocks, bits while high) pairs; y holds idle_bit while run is low."""
    run, y = [], []
    for low, bits in stretches:
        run += [0] * low + [1] * len(bits)
        y += [idle_bit] * low + list(bits)
    return run, y


def cases():
    for name, dc in (("dc_minus_half", -0.5), ("dc_zero", 0.0), ("dc_plus_half", 0.5)):
        yield name, f"dc {dc:+g} of full scale, {CLOCKS} clocks", record((IDLE, modulated(np.full(CLOCKS, dc))))

    # two whole cycles of 976.6 Hz (2 MHz / 2048) at -3 dBFS
    amplitude = 10 ** (-3 / 20)
    yield "sine", "sine of 976.6 Hz at -3 dBFS, 4096 clocks", record((IDLE, modulated(loop.sine(amplitude, 2, 4096))))

    yield "ones", f"all ones, {CLOCKS} clocks", record((IDLE, [1] * CLOCKS))
    yield "zeros", f"all zeros, {CLOCKS} clocks", record((IDLE, [0] * CLOCKS), idle_bit=1)

    # Each stretch restarts the loop from reset. The second stops two words in, the third just
    # after its first valid word, and y is 1 while run is low, which the filter must ignore.
    wake = record(
        (IDLE, modulated(np.full(700, 0.3))),
        (40, modulated(np.full(300, -0.2))),
        (25, modulated(np.full(384, 0.6))),
        (3, modulated(np.full(1000, -0.4))),
        idle_bit=1,
    )
    yield "wake", "run falls and rises again: 700, 300, 384 and 1000 clocks high", wake


def main(folder=FOLDER):
    for name, title, (run, y) in cases():
        decimator.write_case(Path(folder) / f"{name}.txt", run, y, title)


if __name__ == "__main__":
    main()
