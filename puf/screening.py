import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from puf import key_budget, poisson_binomial
from puf.resolve_files import CELLS, COLUMNS, CellTable, check_cell_figures, read_cell_figures, read_cells

CORNERS = ("tt", "ss", "ff", "sf", "fs")
SEEDS = 8
DIE_FILES = ("cells_corner.txt", "cells_ref.txt", "cell_figures.txt", "tilt_one.txt", "tilt_zero.txt", "tilt.txt")
TILT_KEY = "i_tilt_eff_a"


class ScreeningError(ValueError):
    pass


def cell_name(index):
    row, column = divmod(int(index), COLUMNS)
    return f"({row}, {column})"


# TILT CURRENT

def read_tilt(path):
    """tilt.txt: the single line 'i_tilt_eff_a VALUE', in A of the bisection's floating current."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ScreeningError(f"{path}: cannot be read ({error.strerror or error})") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] != TILT_KEY:
            raise ScreeningError(f"{path}:{number}: expected '{TILT_KEY} VALUE', found '{line.strip()}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise ScreeningError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ScreeningError(f"{path}:{number}: {TILT_KEY} must be a positive finite current, not {fields[1]}")
        found.append(value)
    if len(found) != 1:
        raise ScreeningError(f"{path}: expected one '{TILT_KEY}' line, found {len(found)}")
    return found[0]


# ONE DIE

@dataclass(frozen=True)
class DieScreening:
    """Mask, reference bits and flips of one die; cell arrays are in row-major order."""
    name: str
    i_tilt_eff: float
    masked: np.ndarray            # tilted responses differ
    reference: np.ndarray         # R, the agreed tilted value; 0 where masked
    differs_from_r: np.ndarray    # kept cells whose corner response differs from R
    flips_kept_reference: int     # kept cells, corner against the reference enrollment
    flips_all: int                # every cell, corner against the reference enrollment
    noise_kept: float             # expected noise flips a readout among kept cells
    noise_kept_spread: float      # standard deviation of that count
    against_tilt: int             # masked cells that went against both tilts
    bracketed_below: int          # HIGH <= I_TILT_eff
    straddling: int               # LOW < I_TILT_eff < HIGH
    unbounded_straddling: int     # LOW < I_TILT_eff with no upper end
    masked_above: np.ndarray      # masked cells with LOW >= I_TILT_eff
    kept_below: np.ndarray        # kept cells with HIGH <= I_TILT_eff

    @property
    def masked_count(self):
        return int(np.count_nonzero(self.masked))

    @property
    def kept(self):
        return CELLS - self.masked_count

    @property
    def kept_ones(self):
        return int(np.count_nonzero(self.reference[~self.masked]))

    @property
    def flips_kept(self):
        return int(np.count_nonzero(self.differs_from_r))


def _bits(table, name):
    if not isinstance(table, CellTable):
        raise ScreeningError(f"{name} must be a cell table")
    bits = np.asarray(table.bits)
    if bits.shape != (CELLS,):
        raise ScreeningError(f"{name} holds {bits.size} cells, expected {CELLS}")
    return bits.astype(np.int8)


def screen_die(corner, reference, figures, tilt_one, tilt_zero, i_tilt_eff, name=""):
    """Screening figures of one die from its cell tables, its corner figures and its tilt current."""
    corner_bits = _bits(corner, "the corner enrollment")
    reference_bits = _bits(reference, "the reference enrollment")
    one_bits = _bits(tilt_one, "the tilt toward 1")
    zero_bits = _bits(tilt_zero, "the tilt toward 0")
    figures = check_cell_figures(figures)
    if (isinstance(i_tilt_eff, bool) or not isinstance(i_tilt_eff, numbers.Real) or not math.isfinite(i_tilt_eff)
            or i_tilt_eff <= 0):
        raise ScreeningError(f"{name}: I_TILT_eff must be a positive finite current, not {i_tilt_eff!r}")
    # A cell file and a figures file from different runs would pass every other check.
    differing = np.nonzero(figures.response != corner_bits)[0]
    if differing.size:
        raise ScreeningError(f"{name}: cell_figures.txt and the corner enrollment disagree on cell "
                             f"{cell_name(differing[0])} ({differing.size} cells), so they are not of one run")

    masked = one_bits != zero_bits
    kept = ~masked
    agreed = np.where(kept, one_bits, 0).astype(np.int8)
    probabilities = figures.flip_probability[kept]

    below = np.isfinite(figures.high) & (figures.high <= i_tilt_eff)
    straddle = (figures.low < i_tilt_eff) & (i_tilt_eff < figures.high)
    above = figures.low >= i_tilt_eff
    return DieScreening(
        name=name,
        i_tilt_eff=float(i_tilt_eff),
        masked=masked,
        reference=agreed,
        differs_from_r=kept & (corner_bits != agreed),
        flips_kept_reference=int(np.count_nonzero(kept & (corner_bits != reference_bits))),
        flips_all=int(np.count_nonzero(corner_bits != reference_bits)),
        noise_kept=poisson_binomial.mean(probabilities),
        noise_kept_spread=math.sqrt(poisson_binomial.variance(probabilities)),
        against_tilt=int(np.count_nonzero(masked & (one_bits == 0))),
        bracketed_below=int(np.count_nonzero(below)),
        straddling=int(np.count_nonzero(straddle)),
        unbounded_straddling=int(np.count_nonzero(straddle & np.isinf(figures.high))),
        masked_above=np.nonzero(masked & above)[0],
        kept_below=np.nonzero(kept & below)[0],
    )


def read_die(folder, name=None):
    """Screening figures of the die whose files are in folder."""
    folder = Path(folder)
    missing = [file for file in DIE_FILES if not (folder / file).is_file()]
    if missing:
        raise ScreeningError(f"{folder}: no {', '.join(missing)}")
    return screen_die(read_cells(folder / "cells_corner.txt"), read_cells(folder / "cells_ref.txt"),
                      read_cell_figures(folder / "cell_figures.txt"), read_cells(folder / "tilt_one.txt"),
                      read_cells(folder / "tilt_zero.txt"), read_tilt(folder / "tilt.txt"),
                      name=name or str(folder))


# ONE CORNER

@dataclass(frozen=True)
class CornerScreening:
    corner: str
    dies: tuple

    @property
    def i_tilt_least(self):
        return min(die.i_tilt_eff for die in self.dies)

    @property
    def i_tilt_most(self):
        return max(die.i_tilt_eff for die in self.dies)

    @property
    def kept_least(self):
        return min(die.kept for die in self.dies)

    @property
    def kept_mean(self):
        return float(np.mean([die.kept for die in self.dies]))

    @property
    def masked_least(self):
        return min(die.masked_count for die in self.dies)

    @property
    def masked_most(self):
        return max(die.masked_count for die in self.dies)

    @property
    def kept_cells(self):
        return sum(die.kept for die in self.dies)

    @property
    def all_cells(self):
        return CELLS * len(self.dies)

    @property
    def flips_kept(self):
        return sum(die.flips_kept for die in self.dies)

    @property
    def flips_kept_reference(self):
        return sum(die.flips_kept_reference for die in self.dies)

    @property
    def flips_all(self):
        return sum(die.flips_all for die in self.dies)

    @property
    def noise_worst(self):
        """The die with the most expected noise flips among its kept cells."""
        return max(self.dies, key=lambda die: die.noise_kept)

    @property
    def error_rate(self):
        """Error probability of a kept cell, environmental and noise, pooled over the dies."""
        errors = self.flips_kept + math.fsum(die.noise_kept for die in self.dies)
        return errors / self.kept_cells

    @property
    def error_rate_upper(self):
        """One-sided 95% upper limit of that rate: the Clopper-Pearson limit of the environmental
        errors over the kept cells, plus the expected noise flips a kept cell."""
        noise = math.fsum(die.noise_kept for die in self.dies) / self.kept_cells
        return min(1.0, key_budget.rate_upper_bound(self.flips_kept, self.kept_cells) + noise)


def pool_corner(corner, dies):
    dies = tuple(dies)
    if not dies:
        raise ScreeningError(f"corner {corner} has no dies")
    if any(die.kept == 0 for die in dies):
        empty = next(die for die in dies if die.kept == 0)
        raise ScreeningError(f"{empty.name}: every cell is masked")
    return CornerScreening(corner, dies)


def worst_corner(corners):
    """The corner with the highest kept-cell error rate."""
    corners = list(corners)
    if not corners:
        raise ScreeningError("no corners to compare")
    return max(corners, key=lambda corner: corner.error_rate)


def ones_fraction(corners):
    """Fraction of ones among the kept reference bits of every die."""
    ones = sum(die.kept_ones for corner in corners for die in corner.dies)
    kept = sum(corner.kept_cells for corner in corners)
    return ones / kept


def kept_least(corners):
    return min(corner.kept_least for corner in corners)


# RECORD

def read_record(record, corners=CORNERS, seeds=SEEDS):
    """Every die of a record laid out as RECORD/CORNER/seed_N/; a missing or extra folder fails."""
    record = Path(record)
    if not record.is_dir():
        raise ScreeningError(f"{record}: no such record folder")
    pooled = []
    for corner in corners:
        folder = record / corner
        if not folder.is_dir():
            raise ScreeningError(f"{record}: no folder for corner {corner}")
        expected = {f"seed_{seed}" for seed in range(1, seeds + 1)}
        present = {entry.name for entry in folder.iterdir() if entry.is_dir() and re.fullmatch(r"seed_\d+", entry.name)}
        missing = sorted(expected - present, key=lambda name: int(name[5:]))
        extra = sorted(present - expected, key=lambda name: int(name[5:]))
        if missing:
            raise ScreeningError(f"{folder}: corner {corner} is incomplete, no {', '.join(missing)}")
        if extra:
            raise ScreeningError(f"{folder}: corner {corner} holds {', '.join(extra)} beyond seed_{seeds}")
        dies = [read_die(folder / f"seed_{seed}", name=f"{corner} seed {seed}") for seed in range(1, seeds + 1)]
        pooled.append(pool_corner(corner, dies))
    return pooled
