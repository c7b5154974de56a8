"""Reader for ngspice wrdata files (wr_singlescale and wr_vecnames set)."""

import io
from pathlib import Path

import numpy as np


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _scan(path, body, first_line, width):
    # Slow path, only used to name the offending line
    for number, line in enumerate(body, start=first_line):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: expected {width} columns, found {len(fields)}")
        for field in fields:
            if not _is_number(field):
                raise ValueError(f"{path}:{number}: cannot parse '{field}'")
    raise ValueError(f"{path}:{first_line}: unreadable data")


def _line_of_row(body, first_line, row):
    count = -1
    for number, line in enumerate(body, start=first_line):
        if line.strip():
            count += 1
            if count == row:
                return number
    return first_line


def read_wrdata(path, vectors=()):
    """Return {name: array} with 'time' and one entry per column, names in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}:0: cannot read ({error.strerror or error})") from error

    lines = text.splitlines()

    # Header
    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise ValueError(f"{path}:1: empty file")
    header_line = header_index + 1
    names = [name.lower() for name in lines[header_index].split()]
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}:{header_line}: no header line (set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise ValueError(f"{path}:{header_line}: first column is '{names[0]}', expected 'time'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{header_line}: repeated column names (set wr_singlescale before wrdata)")

    # Data
    body = lines[header_index + 1:]
    first_line = header_line + 1
    if not any(line.strip() for line in body):
        raise ValueError(f"{path}:{header_line}: header only, no data")
    try:
        data = np.loadtxt(io.StringIO("\n".join(body)), comments=None, ndmin=2, dtype=float)
    except ValueError:
        _scan(path, body, first_line, len(names))
    if data.shape[1] != len(names):
        raise ValueError(f"{path}:{first_line}: expected {len(names)} columns, found {data.shape[1]}")
    if data.shape[0] < 2:
        raise ValueError(f"{path}:{first_line}: fewer than two time points")

    # Sanity
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        number = _line_of_row(body, first_line, row)
        raise ValueError(f"{path}:{number}: {names[column]} is {data[row, column]}")
    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        number = _line_of_row(body, first_line, row)
        raise ValueError(f"{path}:{number}: time does not increase ({data[row - 1, 0]:.9e} then {data[row, 0]:.9e})")

    waves = {name: data[:, column].copy() for column, name in enumerate(names)}
    missing = [name for name in vectors if name.lower() not in waves]
    if missing:
        raise ValueError(f"{path}:{header_line}: missing {', '.join(missing)} (file has {', '.join(names)})")
    return waves
