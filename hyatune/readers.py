# ------------------------------------------------------------------------------
# readers.py
# Readers for ngspice wrdata and CSV result files
# ------------------------------------------------------------------------------

import csv
import math
import numbers
import pathlib

import numpy as np

from hyatune.measure import BadInput


# ------------------------------------------------------------------ text
def _lines(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise BadInput(f"{path}: no such file") from error
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(f"{path}: can't be read as text ({error})") from error
    if not text.strip():
        raise BadInput(f"{path}: file is empty")

    # a writer that was stopped leaves the last line without its end
    if not text.endswith("\n"):
        raise BadInput(f"{path}: last line has no line end, so the file was cut off")
    lines = text.splitlines()
    while not lines[-1].strip():
        lines.pop()
    return path, lines


def _number(token, path, line_number):
    try:
        number = float(token)
    except ValueError:
        raise BadInput(f"{path}:{line_number}: {token!r} is not a number") from None
    if not math.isfinite(number):
        raise BadInput(f"{path}:{line_number}: {token!r} is not a finite number")
    return number


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _table(path, split):
    """Rows of numbers below an optional title line, every row of one width."""
    path, lines = _lines(path)
    rows = [(number, split(line)) for number, line in enumerate(lines, start=1)]

    names = None
    if rows[0][1] and not _is_number(rows[0][1][0]):
        names = rows.pop(0)[1]
    if not rows:
        raise BadInput(f"{path}: holds a title line and no data")

    width = len(rows[0][1])
    data = []
    for number, tokens in rows:
        if not tokens:
            raise BadInput(f"{path}:{number}: blank line inside the data")
        if len(tokens) != width:
            raise BadInput(f"{path}:{number}: {len(tokens)} columns where line {rows[0][0]} has {width}")
        data.append([_number(token, path, number) for token in tokens])
    if names is not None and len(names) != width:
        raise BadInput(f"{path}: title line names {len(names)} columns, data has {width}")
    return path, np.array(data, dtype=float)


def _csv_split(line):
    return [token.strip() for token in next(csv.reader([line]))] if line.strip() else []


# ------------------------------------------------------------------ readers
def read_wrdata(path, columns, complex_values=False, single_scale=False):
    """Scale and vectors from an ngspice wrdata file.

    columns is the number of vectors given to wrdata. ngspice writes the scale before
    every vector unless wr_singlescale is set, and then single_scale must be set here
    too, because a column count alone can't tell the two layouts apart. A wr_vecnames
    title line is allowed. With complex_values every vector takes two columns, real and
    imaginary. Returns the scale and an array of shape (columns, points), so
    `time, (outp, outn) = read_wrdata(path, 2)` unpacks.
    """
    if isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1:
        raise BadInput(f"columns must be a positive whole number, not {columns!r}")
    width = 2 if complex_values else 1
    expected = 1 + columns * width if single_scale else columns * (1 + width)
    layout = "single-scale" if single_scale else "paired"

    path, table = _table(path, str.split)
    found = table.shape[1]
    if found != expected:
        raise BadInput(f"{path}: {found} columns where {columns} {layout} vectors take {expected}")
    if single_scale:
        values = table[:, 1:]
    else:
        scales = table[:, ::1 + width]
        if np.any(scales != scales[:, :1]):
            raise BadInput(f"{path}: scale columns differ, so this is not {columns} paired vectors")
        values = np.delete(table, np.s_[::1 + width], axis=1)

    if complex_values:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return table[:, 0], values.T.copy()


def read_csv(path, columns=2):
    """Numbers from a comma-separated file with an optional title line.

    Every row must hold exactly `columns` values. Returns an array of shape
    (columns, rows), so `time, value = read_csv(path)` unpacks.
    """
    path, table = _table(path, _csv_split)
    if table.shape[1] != columns:
        raise BadInput(f"{path}: {table.shape[1]} columns where {columns} are expected")
    return table.T.copy()
