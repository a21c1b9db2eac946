"""Reader for tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read(path, names=None):
    """Return the scale and each vector of a wrdata table as numpy arrays.

    A vector written twice in the header (real and imaginary columns) comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: ragged table")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: table holds nan or inf")

    scale = table[:, 0]
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale {header[0]} is not increasing")
    for name in names or []:
        if name not in columns:
            raise MeasurementError(f"{path}: no vector {name}")
    return scale, columns
