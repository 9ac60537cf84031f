from pathlib import Path

from puf import metrics
from puf.resolve_files import read_cells, read_loop, read_noise


def resolve_figures(folder):
    """Figures of one resolve run from the files that its deck wrote in folder."""
    folder = Path(folder)
    corner = read_cells(folder / "cells_corner.txt")
    reference = read_cells(folder / "cells_ref.txt")
    sigma = read_noise(folder / "noise.txt")
    loop = read_loop(folder / "loop.txt")

    return {
        "flip_pct": 100 * metrics.fhd(corner.bits, reference.bits),
        "ones_pct": 100 * metrics.ones_fraction(corner.bits),
        "noise_flip_pct": 100 * metrics.noise_flip_estimate(corner.split_op, sigma),
        "loop_gain": metrics.loop_gain(**loop),
        "split_sigma_mv": 1e3 * metrics.split_spread(corner.split_op),
        "noise_sigma_mv": 1e3 * sigma,
        "decision_agreement_pct": 100 * metrics.decision_agreement(corner.split_op, corner.final),
    }


def format_figures(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
