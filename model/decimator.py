"""Reference sinc3 decimator: the bitstream convolved with the sinc3 impulse response, one word every
128 samples from run's rise, with the state cleared while run is low.
"""

import dataclasses
from pathlib import Path

import numpy as np

RATIO = 128
ORDER = 3
WIDTH = 22
# The word taken at the 128th sample of a decimation ends its window two samples earlier, the
# delay of the integrator registers. The newest two samples go into the next word.
LATENCY = 2
GENERATOR = "tests/cases/decimator/generate.py"


@dataclasses.dataclass(frozen=True)
class Word:
    clock: int
    word: int
    valid: bool
    first: bool


class BadCase(ValueError):
    pass


def impulse_response(ratio=RATIO, order=ORDER):
    """Integer taps of the cascade of `order` moving sums of `ratio`, oldest sample last."""
    response = np.ones(1, dtype=np.int64)
    for _ in range(order):
        response = np.convolve(response, np.ones(ratio, dtype=np.int64))
    return response


def decimate(run, y, ratio=RATIO, order=ORDER, latency=LATENCY):
    """Words, with their flags, at the clocks after which strobe is high.

    run and y are 0 or 1, one each a rising clock edge. A sample counts only where run is high at
    its edge, and each rise of run starts the count and the filter afresh.
    """
    run = _bits(run, "run")
    y = _bits(y, "y")
    if len(run) != len(y):
        raise BadCase(f"run has {len(run)} clocks and y {len(y)}")
    response = impulse_response(ratio, order)
    words = []
    start = None
    for clock in range(len(run)):
        if not run[clock]:
            start = None
            continue
        if start is None:
            start = clock
            seen_valid = False
        if (clock - start + 1) % ratio:
            continue

        # window: newest tap at `end`, the cleared state before `start`
        end = clock - latency
        oldest = end - len(response) + 1
        taps = response[: end - max(oldest, start) + 1]
        samples = y[end - len(taps) + 1 : end + 1][::-1]
        valid = oldest >= start
        words.append(Word(clock, int(np.dot(taps, samples)), valid, valid and not seen_valid))
        seen_valid = seen_valid or valid
    return words


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or not np.isin(values, (0, 1)).all():
        raise BadCase(f"{name} must be a list of 0 and 1")
    return values.astype(np.int64)


def read_case(path):
    """(run, y) from a case file: the generator's line, then 'run y' for each clock."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("#") or GENERATOR not in lines[0]:
        raise BadCase(f"{path}: the first line must name {GENERATOR}")
    run, y = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
            raise BadCase(f"{path}:{number}: expected 'run y' with 0 or 1, got {line!r}")
        run.append(int(fields[0]))
        y.append(int(fields[1]))
    if not run:
        raise BadCase(f"{path}: no clocks")
    return np.array(run), np.array(y)


def write_case(path, run, y, title):
    run, y = _bits(run, "run"), _bits(y, "y")
    body = "".join(f"{state} {bit}\n" for state, bit in zip(run, y))
    Path(path).write_text(f"# made by {GENERATOR}: {title}\n{body}")


def write_expected(path, words, case):
    """Expected words for the testbench: 'clock word valid first' a line."""
    body = "".join(f"{w.clock} {w.word} {int(w.valid)} {int(w.first)}\n" for w in words)
    Path(path).write_text(f"# expected words from model/decimator.py for {case}\n{body}")
