"""Tables that ngspice writes with wrdata, under wr_singlescale and wr_vecnames."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class BadTable(Exception):
    pass


def read(path):
    """{column name: array}. A missing, empty, ragged or non-numeric table raises BadTable."""
    path = Path(path)
    if not path.is_file():
        raise BadTable(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BadTable(f"{path}: no rows")
    names = lines[0]
    if len(set(names)) != len(names):
        raise BadTable(f"{path}: a column name repeats")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadTable(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BadTable(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise BadTable(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise BadTable(f"{path}: the first column goes backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    """The column whose name is name, v(name) or i(name), in any case."""
    wanted = {name.lower(), f"v({name.lower()})", f"i({name.lower()})"}
    found = [key for key in table if key.lower() in wanted]
    if len(found) != 1:
        raise BadTable(f"no single column {name} among {', '.join(table)}")
    return table[found[0]]


def value_at(time, values, when):
    """Linear interpolation at one instant inside the table."""
    if not time[0] <= when <= time[-1]:
        raise BadTable(f"{when:g} s lies outside the table ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def fmt(number):
    """A figure for signoff: a plain number, or nan, which it reads as no value."""
    return "nan" if number is None or not math.isfinite(number) else f"{number:.6g}"


def run_post(name, main):
    """Run a bench's post on $SIGNOFF_DIR, exiting non-zero with the reason when its input is bad."""
    try:
        main(os.environ["SIGNOFF_DIR"])
    except (BadTable, KeyError) as error:
        sys.exit(f"{name}: {error}")
