import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puf.recorded_run import (REPORT, VALUES, RecordError, printed, read_values, row_values,  # noqa: E402
                              run_folder, upper_limit)
from puf.resolve_files import read_cell_figures  # noqa: E402

BALANCING_CORNERS = ("tt", "ff")
ENERGY_CORNER = "tt"
PHASES = ("wake", "precharge", "ramp", "latch")
READS = 16
SIZE = (6.4, 4.2)    # in at 100 dpi
COLORS = {"tt": "#2c6fb0", "ss": "#6a8e23", "ff": "#c0392b", "sf": "#8e44ad", "fs": "#d68910"}


# DATA FROM THE RUN

@dataclass(frozen=True)
class CellPoints:
    """Cells of one corner: noise sigma and the point drawn for the balancing current, both in A."""
    sigma: np.ndarray
    current: np.ndarray
    bounded: np.ndarray    # False where no bisection step reversed the cell, drawn at its lower end
    runs: int


def balancing_points(run, corners=BALANCING_CORNERS):
    """Every cell of every resolve run at the corners, from each run's cell_figures.txt.

    The point is the middle of the bracket, or its lower end where it has no upper end.
    """
    values = read_values(Path(run) / VALUES)
    points = {}
    for corner in corners:
        sigma, current, bounded = [], [], []
        runs = row_values(values, "noise_flips", [corner])
        for value in runs:
            cells = read_cell_figures(run_folder(run, "resolve", value) / "cell_figures.txt")
            finite = np.isfinite(cells.high)
            sigma.append(cells.sigma)
            current.append(np.where(finite, 0.5 * (cells.low + np.where(finite, cells.high, 0.0)), cells.low))
            bounded.append(finite)
        points[corner] = CellPoints(np.concatenate(sigma), np.concatenate(current), np.concatenate(bounded),
                                    len(runs))
    return points


@dataclass(frozen=True)
class FlipPoints:
    label: str
    samples: list
    flips: list    # %


def env_flip_points(run):
    """Environmental flips of every sample: the schematic array by corner, then the drawn array."""
    values = read_values(Path(run) / VALUES)
    groups = []
    for row, suffix in (("env_flips", ""), ("env_flips_drawn", ", drawn")):
        found = row_values(values, row)
        for corner in dict.fromkeys(value.corner for value in found):
            here = [value for value in found if value.corner == corner]
            groups.append(FlipPoints(corner + suffix, [value.sample for value in here],
                                     [value.value for value in here]))
    report = Path(run) / REPORT
    return groups, upper_limit(report, "env_flips"), upper_limit(report, "env_flips_stretch")


@dataclass(frozen=True)
class EnergySample:
    sample: int
    transistors: dict    # pJ by phase, and "read" for the read-out
    model: dict


def energy_samples(run, corner=ENERGY_CORNER):
    """Energy of one enrollment by phase from the model bench, and of the 16-row read-out.

    The model bench's transistor run holds no read-out, so the transistor read-out is the
    readout bench's read phase of the same seed, whose die the model bench shares.
    """
    values = read_values(Path(run) / VALUES)
    samples = []
    for value in row_values(values, "model_energy", [corner]):
        log = run_folder(run, "model", value) / "command.log"
        readout = run_folder(run, "readout", value) / "run.log"
        reads = printed(readout, "reads")
        if reads != READS:
            raise RecordError(f"{readout}: {reads:g} reads, expected {READS}")
        transistors = {phase: printed(log, f"transistor_{phase}_pj") for phase in PHASES}
        model = {phase: printed(log, f"model_{phase}_pj") for phase in PHASES}
        transistors["read"] = printed(readout, "read_pj")
        model["read"] = printed(log, "model_read_energy_pj")
        samples.append(EnergySample(value.sample, transistors, model))
    return samples


# PLOTS

def _figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    return plt, figure, axes


def _save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/datasheet_plots.py (make datasheet-plots)"})
    plt.close(figure)


def plot_balancing(points, path):
    plt, figure, axes = _figure()
    every = []
    for corner, cells in points.items():
        color = COLORS.get(corner, "#555555")
        sigma, current = 1e12 * cells.sigma, 1e12 * cells.current
        every.append(sigma)
        axes.scatter(sigma[cells.bounded], current[cells.bounded], s=9, color=color, alpha=0.6, linewidths=0,
                     label=f"{corner}, {cells.runs} samples")
        axes.scatter(sigma[~cells.bounded], current[~cells.bounded], s=12, marker="^", facecolors="none",
                     edgecolors=color, linewidths=0.6, alpha=0.5,
                     label=f"{corner}, no step reversed the cell (lower end)")
    span = np.concatenate(every)
    line = np.array([span.min(), span.max()])
    axes.plot(line, line, "--", color="#888888", linewidth=0.8, label="balancing current = sigma")
    axes.set_xscale("log")
    axes.set_yscale("log")
    plain = plt.matplotlib.ticker.FormatStrFormatter("%g")
    axes.xaxis.set_major_formatter(plain)
    axes.xaxis.set_minor_formatter(plain)
    axes.yaxis.set_major_formatter(plain)
    axes.set_xlabel("noise sigma referred to the injection (pA)")
    axes.set_ylabel("balancing current, bracket midpoint (pA)")
    axes.set_title("Every cell of the resolve runs", fontsize=10)
    axes.legend(fontsize=7, frameon=False, loc="lower left")
    _save(plt, figure, path)


def plot_env_flips(groups, limit, stretch, path):
    plt, figure, axes = _figure()
    for position, group in enumerate(groups):
        samples = np.array(group.samples, dtype=float)
        offsets = 0.05 * (samples - samples.mean())
        color = COLORS.get(group.label.split(",")[0], "#555555")
        marker = "s" if "drawn" in group.label else "o"
        axes.scatter(position + offsets, group.flips, s=18, color=color, marker=marker, zorder=3)
    axes.axhline(limit, color="#c0392b", linewidth=1)
    axes.axhline(stretch, color="#d68910", linewidth=1, linestyle="--")
    axes.text(len(groups) - 0.5, limit, f"limit, {limit:g}%", ha="right", va="bottom", fontsize=8)
    axes.text(len(groups) - 0.5, stretch, f"stretch, {stretch:g}%", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(len(groups)))
    axes.set_xticklabels([group.label for group in groups])
    axes.set_xlim(-0.5, len(groups) - 0.5)
    axes.set_ylim(-0.2, 1.1 * max(limit, stretch))
    axes.set_xlabel("corner (each point a mismatch sample)")
    axes.set_ylabel("environmental flips (%)")
    axes.set_title("Responses against the reference condition", fontsize=10)
    _save(plt, figure, path)


def plot_energy(samples, path):
    plt, figure, axes = _figure()
    groups = PHASES + ("read",)
    shades = np.linspace(0.8, 0.45, len(samples))
    bars = [(f"transistors, sample {entry.sample}", entry.transistors, plt.cm.Blues(shade))
            for entry, shade in zip(samples, shades)]
    bars += [(f"model, sample {entry.sample}", entry.model, plt.cm.Oranges(shade))
             for entry, shade in zip(samples, shades)]
    width = 0.8 / len(bars)
    for number, (label, energies, shade) in enumerate(bars):
        positions = np.arange(len(groups)) + (number - (len(bars) - 1) / 2) * width
        axes.bar(positions, [energies[group] for group in groups], width, color=shade, label=label)
    axes.set_xticks(range(len(groups)))
    axes.set_xticklabels(list(PHASES) + [f"read-out, {READS} rows\n(transistors: readout bench)"], fontsize=8)
    axes.set_ylabel("energy from VDD (pJ)")
    axes.set_title(f"One enrollment by phase at {ENERGY_CORNER}, model bench", fontsize=10)
    axes.legend(fontsize=7, frameon=False)
    _save(plt, figure, path)


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from a sign-off run folder.")
    parser.add_argument("--run", required=True, help="sign-off folder, holding report.json and spec/")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    try:
        if not (run / REPORT).is_file():
            raise RecordError(f"{run}: no {REPORT}, so not a sign-off run folder")
        balancing = balancing_points(run)
        groups, limit, stretch = env_flip_points(run)
        energies = energy_samples(run)
    except (RecordError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    plot_balancing(balancing, out / "balancing_current.png")
    plot_env_flips(groups, limit, stretch, out / "env_flips.png")
    plot_energy(energies, out / "energy_phases.png")
    for name in ("balancing_current.png", "env_flips.png", "energy_phases.png"):
        print(out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
