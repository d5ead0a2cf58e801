import math
import os
import re
import sys
from pathlib import Path

import numpy as np


PRINTED_LINE = re.compile(r"(\S+) = (\S+)")
PRINTED_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class DataError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return Path(folder)


GAINS = (2, 4, 8)


def closed_loop_gain():
    """The run's gain code as 2, 4 or 8, from SIGNOFF_GAIN, and 2 where no row sets it, as in the decks."""
    text = os.environ.get("SIGNOFF_GAIN")
    if text is None:
        return 2
    value = _number(text)
    if value is None or value not in GAINS:
        raise DataError(f"SIGNOFF_GAIN is '{text}', not one of 2, 4 or 8")
    return int(value)


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_text(name, folder=None):
    """Path and text of a file in the run folder, or in folder."""
    path = Path(folder or run_folder()) / name
    try:
        return path, path.read_text()
    except FileNotFoundError:
        raise DataError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None


def read_printed(name, folder=None):
    """Vectors of an ngspice 'print all' of a one-point plot, as a dict of name to value."""
    path, text = read_text(name, folder)

    if not text.strip():
        raise DataError(f"{path}: empty")
    if not text.endswith("\n"):
        raise DataError(f"{path}: truncated, the last line has no line end")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED_LINE.fullmatch(line.strip())
        if not match:
            raise DataError(f"{path}: line {number} is not 'name = value'")
        vector, value = match.groups()
        if not PRINTED_NUMBER.fullmatch(value):
            raise DataError(f"{path}: line {number} holds '{value}', not a number")
        if vector in values:
            raise DataError(f"{path}: {vector} is printed twice")
        values[vector] = float(value)
    return values


def read(name, columns, folder=None):
    """Rows of a wrdata file in the run folder, as an array of shape (rows, columns)."""
    path, text = read_text(name, folder)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")

    _, header = lines[0]
    if all(_number(field) is not None for field in header):
        raise DataError(f"{path}: no header line of vector names")
    if len(header) != columns:
        raise DataError(f"{path}: header names {len(header)} columns, expected {columns}")

    body = lines[1:]
    if not body:
        raise DataError(f"{path}: no rows")
    last_number, last_fields = body[-1]
    if len(last_fields) < columns:
        raise DataError(f"{path}: truncated, line {last_number} has {len(last_fields)} of {columns} columns")

    rows = []
    for number, fields in body:
        if len(fields) != columns:
            raise DataError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        row = [_number(field) for field in fields]
        if None in row:
            bad = fields[row.index(None)]
            raise DataError(f"{path}: line {number} holds '{bad}', not a number")
        rows.append(row)
    return np.array(rows)


def read_scaled(name, columns, folder=None):
    """Like read, for a file whose first column is time or frequency."""
    data = read(name, columns, folder)
    if np.any(np.diff(data[:, 0]) < 0):
        raise DataError(f"{Path(folder or run_folder()) / name}: the scale column goes backwards")
    return data


def crossings(values, level):
    """Crossings of level as (index, fraction, direction), direction +1 rising or -1 falling.

    A sample exactly on the level keeps the side it came from, so a touch is
    not counted as a crossing.
    """
    side = np.sign(values - level)
    held = np.maximum.accumulate(np.where(side != 0, np.arange(len(side)), 0))
    side = side[held]
    found = []
    for index in np.flatnonzero((side[:-1] != 0) & (side[1:] != side[:-1])):
        step = values[index + 1] - values[index]
        found.append((int(index), float((level - values[index]) / step), int(side[index + 1])))
    return found


def at(values, crossing):
    index, fraction, _ = crossing
    return values[index] + fraction * (values[index + 1] - values[index])


def settled_after(time, excess):
    """Time after which excess stays at or below zero, or None if the last sample exceeds."""
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(excess) - 1:
        return None
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def time_mean(time, values, start, end):
    """Mean of values over start <= time <= end, weighted by time step."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise DataError(f"fewer than two samples between {start:.6g} and {end:.6g} s")
    span = time[inside]
    if span[-1] == span[0]:
        return float(np.mean(values[inside]))
    return float(np.trapezoid(values[inside], span) / (span[-1] - span[0]))


def figure(name, value):
    print(f"{name} = {value:.6g}")


def guard(message):
    print(message)


def main(measure, script):
    try:
        measure()
    except DataError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
