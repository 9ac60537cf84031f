from pathlib import Path

import numpy as np

from puf import metrics
from puf.resolve_files import read_cells


def response_figures(folder):
    """Response figures of a run that wrote only cells_corner.txt and cells_ref.txt."""
    folder = Path(folder)
    corner = read_cells(folder / "cells_corner.txt")
    reference = read_cells(folder / "cells_ref.txt")
    late = np.sign(corner.split_pre) != np.sign(corner.final)
    return {
        "flip_pct": 100 * metrics.fhd(corner.bits, reference.bits),
        "ones_pct": 100 * metrics.ones_fraction(corner.bits),
        "late_decisions": int(np.count_nonzero(late)),
    }

