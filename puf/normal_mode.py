from pathlib import Path

import numpy as np

from puf import metrics
from puf.resolve_files import ResolveFileError, read_cells

RUN_FOLDER = Path("spec") / "resolve"


def sample_bits(run, corner, sample):
    """Response bits of one sample of a signoff resolve run."""
    return read_cells(Path(run) / RUN_FOLDER / f"{corner}_sample_{sample}" / "cells_corner.txt").bits


def compare(with_run, without_run, corner, samples):
    """Per sample: (cells that differ between the two runs, fraction of ones with the screening devices)."""
    if samples < 1:
        raise ResolveFileError("at least one sample is needed")
    rows = []
    for sample in range(1, samples + 1):
        screened, plain = sample_bits(with_run, corner, sample), sample_bits(without_run, corner, sample)
        rows.append((sample, int(np.count_nonzero(screened != plain)), 100 * metrics.ones_fraction(screened)))
    return rows
