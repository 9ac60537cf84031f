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


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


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

def _cell_lines(path, count):
    """(line number, row-major index, fields) of a file with one line a cell, each checked for
    its field count and its row and column."""
    path, lines = _data_lines(path)
    if len(lines) != CELLS:
        raise ResolveFileError(f"{path}: expected {CELLS} data lines, found {len(lines)}")
    seen = {}
    placed = []
    for number, fields in lines:
        if len(fields) != count:
            raise ResolveFileError(f"{path}:{number}: expected {count} fields, found {len(fields)}")
        row = _index(fields[0], ROWS, "row", path, number)
        column = _index(fields[1], COLUMNS, "column", path, number)
        if (row, column) in seen:
            raise ResolveFileError(
                f"{path}:{number}: cell ({row}, {column}) repeats line {seen[row, column]}")
        seen[row, column] = number
        placed.append((number, row * COLUMNS + column, fields))
    return path, placed


def read_cells(path):
    """cells_corner.txt or cells_ref.txt: 'row col split_pre final' for each cell."""
    path, placed = _cell_lines(path, 4)
    table = np.full((CELLS, 2), np.nan)
    for number, index, fields in placed:
        table[index] = [_number(field, path, number) for field in fields[2:]]
    return CellTable(split_pre=table[:, 0], final=table[:, 1])


# CELL FIGURES

CELL_FIGURE_COLUMNS = ("row", "col", "response", "low_a", "high_a", "sigma_a", "flip_probability")


@dataclass(frozen=True)
class CellFigures:
    """What decides each cell, in row-major order.

    response is 1 where V(Q) > V(QB) at the end of the run. low and high bracket the
    balancing current in A (high is inf where no bisection step reversed the cell), sigma
    is the noise referred to the same injection in A, and flip_probability is the cell's
    probability of reading the other way under that noise.
    """
    response: np.ndarray
    low: np.ndarray
    high: np.ndarray
    sigma: np.ndarray
    flip_probability: np.ndarray

    @property
    def noise_flip_pct(self):
        return 100 * float(np.mean(self.flip_probability))


def check_cell_figures(figures):
    """The same figures as float arrays of one value a cell; ResolveFileError where one is out of range."""
    arrays = {}
    for name in ("response", "low", "high", "sigma", "flip_probability"):
        values = np.asarray(getattr(figures, name), dtype=float)
        if values.shape != (CELLS,):
            raise ResolveFileError(f"{name} has shape {values.shape}, expected ({CELLS},)")
        arrays[name] = values
    problems = {
        "response": ~np.isin(arrays["response"], (0.0, 1.0)),
        "low": ~np.isfinite(arrays["low"]) | (arrays["low"] < 0),
        "high": np.isnan(arrays["high"]) | (arrays["high"] <= arrays["low"]),
        "sigma": ~np.isfinite(arrays["sigma"]) | (arrays["sigma"] <= 0),
        "flip_probability": ~np.isfinite(arrays["flip_probability"]) | (arrays["flip_probability"] < 0)
        | (arrays["flip_probability"] > 1),
    }
    for name, bad in problems.items():
        if bad.any():
            index = int(np.argmax(bad))
            row, column = divmod(index, COLUMNS)
            raise ResolveFileError(f"cell ({row}, {column}) has {name} {float(arrays[name][index])!r}")
    return CellFigures(**arrays)


def write_cell_figures(path, figures):
    """Write cell_figures.txt, one line a cell in row-major order.

    Every number is written in full, so the file gives back the figures exactly.
    """
    figures = check_cell_figures(figures)
    lines = ["# " + " ".join(CELL_FIGURE_COLUMNS)]
    for index in range(CELLS):
        row, column = divmod(index, COLUMNS)
        numbers = (figures.low[index], figures.high[index], figures.sigma[index], figures.flip_probability[index])
        values = " ".join(repr(float(value)) for value in numbers)
        lines.append(f"{row} {column} {int(figures.response[index])} {values}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_cell_figures(path):
    """cell_figures.txt: 'row col response low_a high_a sigma_a flip_probability' for each cell."""
    path, placed = _cell_lines(path, len(CELL_FIGURE_COLUMNS))
    table = np.full((CELLS, 5), np.nan)
    for number, index, fields in placed:
        response = _number(fields[2], path, number)
        low = _number(fields[3], path, number)
        high = math.inf if fields[4].lower() in ("inf", "+inf") else _number(fields[4], path, number)
        sigma = _number(fields[5], path, number)
        probability = _number(fields[6], path, number)
        if response not in (0.0, 1.0):
            raise ResolveFileError(f"{path}:{number}: response must be 0 or 1, found '{fields[2]}'")
        if not 0 <= low < high:
            raise ResolveFileError(f"{path}:{number}: the bracket must satisfy 0 <= low_a < high_a, "
                                   f"found [{fields[3]}, {fields[4]}]")
        if sigma <= 0:
            raise ResolveFileError(f"{path}:{number}: sigma_a must be positive, found '{fields[5]}'")
        if not 0 <= probability <= 1:
            raise ResolveFileError(f"{path}:{number}: flip_probability must lie in [0, 1], found '{fields[6]}'")
        table[index] = [response, low, high, sigma, probability]
    return CellFigures(response=table[:, 0], low=table[:, 1], high=table[:, 2], sigma=table[:, 3],
                       flip_probability=table[:, 4])


@dataclass(frozen=True)
class Brackets:
    """Balancing current of every cell in row-major order, in A, from the offset bisection.

    side is +1 or -1, the cell's decision; low is the largest injection against it that
    the cell withstood (0 if none) and high the smallest that reversed it (inf if none).
    levels holds each step's injection (a row a step).
    """
    side: np.ndarray
    low: np.ndarray
    high: np.ndarray
    levels: np.ndarray


@dataclass(frozen=True)
class Spectrum:
    """Input-referred (A/rtHz) and output (V/rtHz) noise densities of one cell."""
    row: int
    column: int
    frequency: np.ndarray
    input_density: np.ndarray
    output_density: np.ndarray


@dataclass(frozen=True)
class NoiseSample:
    probe_ohms: float
    spectra: tuple


def read_bisection(path):
    """bisect.txt: 'step row col side level kept' for every step and cell."""
    path, lines = _data_lines(path)
    if not lines:
        raise ResolveFileError(f"{path}: no data lines")
    steps = {}
    for number, fields in lines:
        if len(fields) != 6:
            raise ResolveFileError(f"{path}:{number}: expected 6 fields, found {len(fields)}")
        step = _number(fields[0], path, number)
        if step != int(step) or step < 1:
            raise ResolveFileError(f"{path}:{number}: step '{fields[0]}' is not a positive integer")
        row = _index(fields[1], ROWS, "row", path, number)
        column = _index(fields[2], COLUMNS, "column", path, number)
        side = _number(fields[3], path, number)
        level = _number(fields[4], path, number)
        kept = _number(fields[5], path, number)
        if side not in (-1.0, 1.0):
            raise ResolveFileError(f"{path}:{number}: side must be 1 or -1, found '{fields[3]}'")
        if level <= 0:
            raise ResolveFileError(f"{path}:{number}: level must be positive, found '{fields[4]}'")
        if kept not in (0.0, 1.0):
            raise ResolveFileError(f"{path}:{number}: kept must be 0 or 1, found '{fields[5]}'")
        cells = steps.setdefault(int(step), {})
        index = row * COLUMNS + column
        if index in cells:
            raise ResolveFileError(f"{path}:{number}: cell ({row}, {column}) repeats in step {int(step)}")
        cells[index] = (side, level, bool(kept), number)

    if sorted(steps) != list(range(1, len(steps) + 1)):
        raise ResolveFileError(f"{path}: steps {sorted(steps)} are not 1 to {len(steps)}")
    side = np.zeros(CELLS)
    levels = np.zeros((len(steps), CELLS))
    low = np.zeros(CELLS)
    high = np.full(CELLS, np.inf)
    for step, cells in sorted(steps.items()):
        if len(cells) != CELLS:
            raise ResolveFileError(f"{path}: step {step} has {len(cells)} cells, expected {CELLS}")
        for index, (sign, level, kept, number) in cells.items():
            levels[step - 1, index] = level
            if step == 1:
                side[index] = sign
            elif side[index] != sign:
                raise ResolveFileError(f"{path}:{number}: the side of cell {divmod(index, COLUMNS)} changes")
            if kept:
                low[index] = max(low[index], level)
            else:
                high[index] = min(high[index], level)
    crossed = np.nonzero(low >= high)[0]
    if crossed.size:
        row, column = divmod(int(crossed[0]), COLUMNS)
        raise ResolveFileError(
            f"{path}: cell ({row}, {column}) withstood {low[crossed[0]]:.3g} A but reversed at {high[crossed[0]]:.3g} A")
    return Brackets(side=side, low=low, high=high, levels=levels)


def read_spectrum(path, row, column):
    """noise_ROW_COL.txt: a header line, then 'frequency input output' on each line."""
    path, lines = _data_lines(path)
    if lines and not _is_number(lines[0][1][0]):
        lines = lines[1:]
    if len(lines) < 3:
        raise ResolveFileError(f"{path}: expected at least 3 frequencies, found {len(lines)}")
    table = []
    for number, fields in lines:
        if len(fields) != 3:
            raise ResolveFileError(f"{path}:{number}: expected 3 fields, found {len(fields)}")
        values = [_number(field, path, number) for field in fields]
        if min(values) <= 0:
            raise ResolveFileError(f"{path}:{number}: frequency and densities must be positive")
        table.append(values)
    table = np.array(table)
    if (np.diff(table[:, 0]) <= 0).any():
        raise ResolveFileError(f"{path}: frequencies do not increase")
    return Spectrum(row, column, table[:, 0], table[:, 1], table[:, 2])


def read_noise(path):
    """noise.txt: 'probe_ohms VALUE', then 'cell ROW COL' for each sampled cell.

    Each cell's spectrum is in noise_ROW_COL.txt next to it. At least two cells make a sample.
    """
    path, lines = _data_lines(path)
    probe = None
    cells = []
    for number, fields in lines:
        if fields[0] == "probe_ohms" and len(fields) == 2:
            if probe is not None:
                raise ResolveFileError(f"{path}:{number}: probe_ohms repeats")
            probe = _number(fields[1], path, number)
            if probe <= 0:
                raise ResolveFileError(f"{path}:{number}: probe_ohms must be positive")
        elif fields[0] == "cell" and len(fields) == 3:
            cell = (_index(fields[1], ROWS, "row", path, number),
                    _index(fields[2], COLUMNS, "column", path, number))
            if cell in cells:
                raise ResolveFileError(f"{path}:{number}: cell {cell} repeats")
            cells.append(cell)
        else:
            raise ResolveFileError(f"{path}:{number}: expected 'probe_ohms VALUE' or 'cell ROW COL'")
    if probe is None:
        raise ResolveFileError(f"{path}: no probe_ohms line")
    if len(cells) < 2:
        raise ResolveFileError(f"{path}: the noise sample needs at least 2 cells, found {len(cells)}")
    spectra = tuple(read_spectrum(path.parent / f"noise_{row}_{column}.txt", row, column)
                    for row, column in cells)
    return NoiseSample(probe_ohms=probe, spectra=spectra)


@dataclass(frozen=True)
class Waves:
    """V(Q) - V(QB) of every cell (rows in row-major order) at the times of one transient."""
    time: np.ndarray
    split: np.ndarray


SCHEMATIC_NODE = "xr{row}.xc{column}.{side}"    # a cell node of the schematic rows
DRAWN_NODE = "xarr.xr{row}_xc{column}_{side}"   # the same node in the extracted array


def read_waves(folder, prefix, node=SCHEMATIC_NODE):
    """PREFIX_ROW.txt for rows 0 to 15: a header 'time v(Q of column 0) v(QB of column 0) ...', then a line a
    time point. node names a cell node from row, column and side (q or qb)."""
    folder = Path(folder)
    time = None
    rows = []
    for row in range(ROWS):
        path, lines = _data_lines(folder / f"{prefix}_{row}.txt")
        names = ["time"] + [f"v({node.format(row=row, column=column, side=side)})"
                            for column in range(COLUMNS) for side in ("q", "qb")]
        if not lines or lines[0][1] != names:
            raise ResolveFileError(f"{path}: expected the header '{' '.join(names[:3])} ...'")
        if len(lines) < 4:
            raise ResolveFileError(f"{path}: expected at least 3 time points, found {len(lines) - 1}")
        table = []
        for number, fields in lines[1:]:
            if len(fields) != len(names):
                raise ResolveFileError(f"{path}:{number}: expected {len(names)} fields, found {len(fields)}")
            table.append([_number(field, path, number) for field in fields])
        table = np.array(table)
        if (np.diff(table[:, 0]) <= 0).any():
            raise ResolveFileError(f"{path}: times do not increase")
        if time is None:
            time = table[:, 0]
        elif table.shape[0] != time.size or not np.array_equal(table[:, 0], time):
            raise ResolveFileError(f"{path}: times differ from those of row 0")
        rows.append((table[:, 1::2] - table[:, 2::2]).T)
    return Waves(time=time, split=np.vstack(rows))


def read_timing(path):
    """timing.txt: 't_pch VALUE', 't_ramp VALUE' and 't_stop VALUE' in s, in increasing order."""
    path, lines = _data_lines(path)
    names = ("t_pch", "t_ramp", "t_stop")
    timing = {}
    for number, fields in lines:
        if len(fields) != 2 or fields[0] not in names:
            raise ResolveFileError(f"{path}:{number}: expected one of {', '.join(names)} and a value")
        if fields[0] in timing:
            raise ResolveFileError(f"{path}:{number}: {fields[0]} repeats")
        timing[fields[0]] = _number(fields[1], path, number)
    missing = [name for name in names if name not in timing]
    if missing:
        raise ResolveFileError(f"{path}: no {', '.join(missing)}")
    if not 0 < timing["t_pch"] < timing["t_ramp"] < timing["t_stop"]:
        raise ResolveFileError(f"{path}: times must satisfy 0 < t_pch < t_ramp < t_stop")
    return timing


def read_loop(path):
    """loop.txt: the eight small-signal conductances of one cell, in S."""
    path, number, fields = _single_line(path, len(LOOP_FIELDS))
    return {name: _number(field, path, number) for name, field in zip(LOOP_FIELDS, fields)}
