# ============================================================================
# records.py  reader of ngspice wrdata records
# ============================================================================
"""Reads the tables that benches write with wrdata.

Benches set ``wr_singlescale`` and ``wr_vecnames`` so that a record is one
header line of vector names followed by rows of equal length.
"""
import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record is missing, empty or garbled."""


def read(path):
    """Return the columns of one wrdata file as a dict of arrays."""
    path, lines = _split(path)
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two rows")

    names = lines[0]
    if any(_is_number(name) for name in names):
        raise RecordError(f"{path}: no header of vector names")

    table = _rows(path, names, lines[1:])
    return {name: table[:, index] for index, name in enumerate(names)}


def read_complex(path):
    """Columns of a wrdata record of complex vectors, real and imaginary side by side."""
    path, lines = _split(path)
    if len(lines) < 2:
        raise RecordError(f"{path}: no rows")
    names = lines[0]
    if names[0] != "frequency" or len(names) % 2 != 1 or any(
            names[index] != names[index + 1] for index in range(1, len(names), 2)):
        raise RecordError(f"{path}: header is not frequency and real-imaginary pairs")

    table = _rows(path, names, lines[1:])
    columns = {"frequency": table[:, 0]}
    for index in range(1, len(names), 2):
        columns[names[index]] = table[:, index] + 1j * table[:, index + 1]
    return columns


def _split(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    return path, [line.split() for line in path.read_text().splitlines() if line.strip()]


def _rows(path, names, lines):
    """Rows under the header as one array, every field a finite number."""
    rows = []
    for number, fields in enumerate(lines, start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value not finite")
        rows.append(values)
    return np.array(rows)


def column(record, name):
    """One named column, with a clear failure where the bench did not save it."""
    try:
        return record[name]
    except KeyError:
        raise RecordError(f"no vector {name!r} in record ({', '.join(record)})") from None


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
