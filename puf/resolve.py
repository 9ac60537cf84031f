from pathlib import Path

import numpy as np

from puf import metrics
from puf.noise_band import sample_added_power
from puf.resolve_files import (COLUMNS, SCHEMATIC_NODE, CellFigures, ResolveFileError, check_cell_figures,
                               read_bisection, read_cells, read_loop, read_noise, read_waves)

SEPARATION = 0.04    # V between the two transients, where a cell's linear response ends
HOLD = 0.1           # largest ratio of a sampled cell's own port conductance to the probe's
STILL = 1e-2         # largest phase, 2 pi f T, of the noise below the spectra over a cell's window


def noise_sample(sample):
    """Mean input-referred power (A^2/Hz) and mean port capacitance of the sampled cells.

    The probe is noiseless and sits across the injection port, so the input-referred
    current does not see it; its one effect is the operating point. It holds each pair
    at its balanced point only while it is much stiffer than the pair: the split there
    is the cell's offset current over the sum of the two conductances.
    """
    frequency = sample.spectra[0].frequency
    for spectrum in sample.spectra[1:]:
        if spectrum.frequency.shape != frequency.shape or not np.allclose(spectrum.frequency, frequency):
            raise ResolveFileError("the sampled cells' noise spectra have different frequency grids")
    power = np.mean([spectrum.input_density ** 2 for spectrum in sample.spectra], axis=0)
    capacitances = []
    for spectrum in sample.spectra:
        conductance, capacitance = metrics.port_admittance(spectrum.frequency, spectrum.input_density,
                                                           spectrum.output_density, sample.probe_ohms)
        if abs(conductance) * sample.probe_ohms > HOLD:
            raise ResolveFileError(
                f"the {sample.probe_ohms:.3g} ohm probe does not hold cell ({spectrum.row}, {spectrum.column}) "
                f"at its balanced point: the cell's own conductance is {1e6 * conductance:.3g} uS")
        capacitances.append(capacitance)
    return frequency, power, float(np.mean(capacitances))


def bracketing_runs(brackets, index):
    """Steps (0 for the corner transient) whose injections bracket a cell's balancing current.

    Where no step reversed the cell, the corner transient and the step of the largest
    level stand in; the cell's flip probability is then a bound anyway.
    """
    levels = brackets.levels[:, index]
    below = 0 if brackets.low[index] == 0 else int(np.argmax(levels == brackets.low[index])) + 1
    if np.isinf(brackets.high[index]):
        return 0, int(np.argmax(levels)) + 1
    return below, int(np.argmax(levels == brackets.high[index])) + 1


def cell_sigmas(runs, brackets, sample, band_start=None):
    """Noise of every cell referred to its balancing current, carried along its separatrix.

    runs[0] is the corner transient and runs[n] the waves of bisection step n. The two
    transients next to a cell's separatrix differ only by their injections, so their
    difference over that of the levels is the cell's linear response there, up to the
    point where they part by SEPARATION.

    The band starts at the spectra's first point (1 Hz in the benches), or at band_start
    (Hz) below it. Noise below the first point is a constant offset over the window, so its
    power adds to every cell's sigma squared as it stands.
    """
    frequency, power, capacitance = noise_sample(sample)
    longest = 0.0
    levels = np.vstack([np.zeros(brackets.side.size), brackets.levels])
    end = min(run.time[-1] for run in runs)
    sigmas = np.zeros(brackets.side.size)
    for index in range(brackets.side.size):
        lower, upper = bracketing_runs(brackets, index)
        first, second = runs[lower], runs[upper]
        time = np.union1d(first.time[first.time <= end], second.time[second.time <= end])
        kept = np.interp(time, first.time, first.split[index])
        moved = np.interp(time, second.time, second.split[index])
        response = (kept - moved) * brackets.side[index] / (levels[upper, index] - levels[lower, index])
        parted = np.nonzero(np.abs(kept - moved) > SEPARATION)[0]
        last = parted[0] if parted.size else time.size - 1
        floor = 1e-4 * np.max(response[:last + 1])
        still = np.nonzero(response[:last + 1] <= floor)[0]
        start = still[-1] + 1 if still.size else 0
        if last - start < 2:
            row, column = divmod(index, COLUMNS)
            raise ResolveFileError(f"cell ({row}, {column}) shows no response to the injected current")
        window = slice(start, last + 1)
        longest = max(longest, time[last] - time[start])
        sigmas[index] = metrics.carried_noise(time[window], response[window], capacitance, frequency, power)
    if band_start is None:
        return sigmas
    if 2 * np.pi * frequency[0] * longest > STILL:
        raise ResolveFileError(f"a {longest:.3g} s window sees the noise at {frequency[0]:.3g} Hz move, "
                               f"so the noise below it is not a constant offset")
    added, _ = sample_added_power(sample, band_start)
    return np.sqrt(sigmas ** 2 + added)


def read_runs(folder, brackets, node=SCHEMATIC_NODE):
    """Waves of the corner transient and of every bisection step."""
    steps = brackets.levels.shape[0]
    return [read_waves(folder, "wave_base", node)] + [read_waves(folder, f"wave_step{step}", node)
                                                      for step in range(1, steps + 1)]


def noise_estimate(corner, brackets, sample, runs, band_start=None):
    """Per-cell flip probabilities and noise currents, with the band of cell_sigmas."""
    sides = np.where(corner.final > 0, 1.0, -1.0)
    differing = np.nonzero(sides != brackets.side)[0]
    if differing.size:
        row, column = divmod(int(differing[0]), COLUMNS)
        raise ResolveFileError(
            f"the bisection and the corner transient disagree on the decision of cell ({row}, {column})")
    sigmas = cell_sigmas(runs, brackets, sample, band_start)
    return flip_probabilities(brackets.low, brackets.high, sigmas), sigmas


def flip_probabilities(low, high, sigmas):
    return np.array([metrics.bracket_flip_probability(a, b, sigma) for a, b, sigma in zip(low, high, sigmas)])


def cell_table(response, low, high, sigma):
    """CellFigures from each cell's response, balancing-current bracket and noise sigma."""
    return check_cell_figures(CellFigures(response=response, low=low, high=high, sigma=sigma,
                                          flip_probability=flip_probabilities(low, high, sigma)))


def cell_results(folder, node=SCHEMATIC_NODE, band_start=None):
    """Corner cells, brackets and the figures of every cell, from the corner transient, the
    bisection and the noise runs that a resolve deck wrote in folder."""
    folder = Path(folder)
    corner = read_cells(folder / "cells_corner.txt")
    brackets = read_bisection(folder / "bisect.txt")
    sample = read_noise(folder / "noise.txt")
    runs = read_runs(folder, brackets, node)
    _, sigmas = noise_estimate(corner, brackets, sample, runs, band_start)
    return corner, brackets, cell_table(corner.bits, brackets.low, brackets.high, sigmas)


def noise_figures(brackets, cells):
    bound = np.isinf(brackets.high)
    return {
        "noise_flip_pct": cells.noise_flip_pct,
        "noise_sigma_pa": 1e12 * float(np.median(cells.sigma)),
        "noise_sigma_max_pa": 1e12 * float(np.max(cells.sigma)),
        "noise_bound_pct": 100 * float(np.sum(cells.flip_probability[bound])) / bound.size,
    }


def resolve_results(folder):
    """Figures of one resolve run, and the figures of every cell, from the files that its deck wrote in folder."""
    folder = Path(folder)
    corner, brackets, cells = cell_results(folder)
    reference = read_cells(folder / "cells_ref.txt")
    loop = read_loop(folder / "loop.txt")
    noise = noise_figures(brackets, cells)
    late = np.sign(corner.split_pre) != np.sign(corner.final)

    figures = {
        "flip_pct": 100 * metrics.fhd(corner.bits, reference.bits),
        "ones_pct": 100 * metrics.ones_fraction(corner.bits),
        "noise_flip_pct": noise["noise_flip_pct"],
        "loop_gain": metrics.loop_gain(**loop),
        "noise_sigma_pa": noise["noise_sigma_pa"],
        "noise_sigma_max_pa": noise["noise_sigma_max_pa"],
        "noise_bound_pct": noise["noise_bound_pct"],
        "late_decisions": int(np.count_nonzero(late)),
    }
    return figures, cells


def format_figures(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
