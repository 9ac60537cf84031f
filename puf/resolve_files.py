import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
LOOP_FIELDS = ("gm_n1", "gds_n1", "gm_p3", "gds_p3", "gm_n2", "gds_n2", "gm_p4", "gds_p4")


class ResolveFileError(ValueError):
    pass


@dataclass(frozen=True)
class CellTable:
    """Splits of every cell in row-major order (index row * 16 + column), in V."""
    split_pre: np.ndarray
    split_op: np.ndarray
    final: np.ndarray

    @property
    def bits(self):
        return (self.final > 0).astype(np.int8)


# LINE READING

def _data_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResolveFileError(f"{path}: cannot be read ({error.strerror or error})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped and not stripped.startswith("#"):
            lines.append((number, stripped.split()))
    return path, lines


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise ResolveFileError(f"{path}:{line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ResolveFileError(f"{path}:{line}: '{text}' is not a finite number")
    return value


def _index(text, limit, what, path, line):
    value = _number(text, path, line)
    if value != int(value) or not 0 <= value < limit:
        raise ResolveFileError(f"{path}:{line}: {what} '{text}' is not an integer from 0 to {limit - 1}")
    return int(value)


def _single_line(path, count):
    path, lines = _data_lines(path)
    if len(lines) != 1:
        raise ResolveFileError(f"{path}: expected 1 data line, found {len(lines)}")
    number, fields = lines[0]
    if len(fields) != count:
        raise ResolveFileError(f"{path}:{number}: expected {count} fields, found {len(fields)}")
    return path, number, fields


# FILES

def read_cells(path):
    """cells_corner.txt or cells_ref.txt: 'row col split_pre split_op final' for each cell."""
    path, lines = _data_lines(path)
    if len(lines) != CELLS:
        raise ResolveFileError(f"{path}: expected {CELLS} data lines, found {len(lines)}")
    table = np.full((CELLS, 3), np.nan)
    seen = {}
    for number, fields in lines:
        if len(fields) != 5:
            raise ResolveFileError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        row = _index(fields[0], ROWS, "row", path, number)
        column = _index(fields[1], COLUMNS, "column", path, number)
        if (row, column) in seen:
            raise ResolveFileError(
                f"{path}:{number}: cell ({row}, {column}) repeats line {seen[row, column]}")
        seen[row, column] = number
        table[row * COLUMNS + column] = [_number(field, path, number) for field in fields[2:]]
    return CellTable(split_pre=table[:, 0], split_op=table[:, 1], final=table[:, 2])


def read_noise(path):
    """noise.txt: 'sigma VALUE', the rms of V(Q) - V(QB) in V."""
    path, number, fields = _single_line(path, 2)
    if fields[0] != "sigma":
        raise ResolveFileError(f"{path}:{number}: expected 'sigma', found '{fields[0]}'")
    sigma = _number(fields[1], path, number)
    if sigma <= 0:
        raise ResolveFileError(f"{path}:{number}: sigma must be positive, found {sigma}")
    return sigma


def read_loop(path):
    """loop.txt: the eight small-signal conductances of one cell, in S."""
    path, number, fields = _single_line(path, len(LOOP_FIELDS))
    return {name: _number(field, path, number) for name, field in zip(LOOP_FIELDS, fields)}
