# ------------------------------------------------------------------
# wrdata.py   ngspice wrdata tables, read by vector name
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import SickleError


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_columns(path, columns, kind, rows_name):
    """A wrdata file written with wr_vecnames and wr_singlescale: the column index of each vector of
    columns (key: vector name), the table of numbers and the file's line number of each row. kind names
    the file in errors ("sweep", "waveform") and rows_name its rows ("codes", "time points")."""
    path = Path(path)
    if not path.is_file():
        raise SickleError(f"{kind} {path} does not exist")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1)
             if line.strip()]
    if not lines:
        raise SickleError(f"{kind} {path} is empty")

    # header
    header = [word.lower() for word in lines[0][1]]
    if _is_number(header[0]):
        raise SickleError(f"{path}: the first line holds numbers, not vector names; the bench must set wr_vecnames")
    index = {}
    for key, name in columns.items():
        count = header.count(name)
        if count == 0:
            raise SickleError(f"{path} has no column {name}")
        if count > 1:
            raise SickleError(f"{path} names column {name} {count} times; the bench must set wr_singlescale")
        index[key] = header.index(name)

    # rows
    rows = lines[1:]
    if not rows:
        raise SickleError(f"{path} holds a header and no {rows_name}")
    table = np.empty((len(rows), len(header)))
    for row, (number, words) in enumerate(rows):
        if len(words) != len(header):
            raise SickleError(f"{path}, line {number}: {len(words)} values under {len(header)} vector names")
        try:
            table[row] = [float(word) for word in words]
        except ValueError:
            raise SickleError(f"{path}, line {number}: {' '.join(words)!r} is not a row of numbers") from None
        if not np.all(np.isfinite(table[row])):
            raise SickleError(f"{path}, line {number}: a value is not finite")
    return index, table, [number for number, _ in rows]
