import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from puf.noise_band import YEAR_BAND_START, sample_added_power  # noqa: E402
from puf.recorded_run import VALUES, RecordError, read_values, row_values, run_folder  # noqa: E402
from puf.resolve import cell_results  # noqa: E402
from puf.resolve_files import read_cell_figures, read_noise  # noqa: E402

AGREEMENT = 1e-9    # relative, between the 1 Hz figure and the run's own cell file


@dataclass(frozen=True)
class BandFigures:
    name: str
    corner: str
    measured_pct: float    # from the spectra's first point, 1 Hz
    widened_pct: float     # from the band start
    slopes: list
    added_pa: float        # rms noise below the first point


def band_figures(folder, band_start, name="", corner=""):
    """Noise flips of one resolve run with the band from 1 Hz and from band_start.

    The 1 Hz figure must equal the one that the run's post wrote, so that the widened
    figure stands beside the run's own.
    """
    folder = Path(folder)
    recorded = read_cell_figures(folder / "cell_figures.txt").noise_flip_pct
    _, _, measured = cell_results(folder)
    if not math.isclose(measured.noise_flip_pct, recorded, rel_tol=AGREEMENT, abs_tol=1e-12):
        raise RecordError(f"{folder}: the 1 Hz figure {measured.noise_flip_pct:.6g}% differs from the run's "
                          f"cell_figures.txt ({recorded:.6g}%), so the run is not this tree's")
    _, _, widened = cell_results(folder, band_start=band_start)
    added, slopes = sample_added_power(read_noise(folder / "noise.txt"), band_start)
    return BandFigures(name or str(folder), corner, measured.noise_flip_pct, widened.noise_flip_pct, slopes,
                       1e12 * math.sqrt(added))


def recorded_runs(run):
    """Every resolve run of a sign-off folder, as its noise_flips row lists them."""
    values = row_values(read_values(Path(run) / VALUES), "noise_flips")
    return [(run_folder(run, "resolve", value), f"{value.corner} sample {value.sample}", value.corner)
            for value in values]


def _slopes(slopes):
    return f"{min(slopes):.3f} to {max(slopes):.3f}"


def run_table(figures, band_start):
    lines = [f"| Run | Noise flips from 1 Hz (%) | Noise flips from {band_start:.3g} Hz (%) | "
             "Slope of the lowest decade | Noise added below 1 Hz (pA rms) |",
             "|---|---|---|---|---|"]
    lines += [f"| {entry.name} | {entry.measured_pct:.4f} | {entry.widened_pct:.4f} | {_slopes(entry.slopes)} | "
              f"{entry.added_pa:.1f} |" for entry in figures]
    return lines


def corner_table(figures, band_start):
    lines = [f"| Corner | Runs | Worst from 1 Hz (%) | Worst from {band_start:.3g} Hz (%) | Slopes |",
             "|---|---|---|---|---|"]
    for corner in dict.fromkeys(entry.corner for entry in figures):
        here = [entry for entry in figures if entry.corner == corner]
        measured = max(here, key=lambda entry: entry.measured_pct)
        widened = max(here, key=lambda entry: entry.widened_pct)
        slopes = [slope for entry in here for slope in entry.slopes]
        lines.append(f"| {corner} | {len(here)} | {measured.measured_pct:.4f} ({measured.name}) | "
                     f"{widened.widened_pct:.4f} ({widened.name}) | {_slopes(slopes)} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise flips of resolve runs with the band widened below 1 Hz.")
    parser.add_argument("folders", nargs="*", help="resolve run folders")
    parser.add_argument("--run", help="sign-off folder, whose every resolve run is read")
    parser.add_argument("--band-start", type=float, default=YEAR_BAND_START,
                        help="lower band edge in Hz, one cycle a year unless given")
    args = parser.parse_args(argv)
    if bool(args.folders) == bool(args.run):
        parser.error("give either resolve run folders or --run")
    try:
        runs = recorded_runs(args.run) if args.run else [(folder, folder, "") for folder in args.folders]
        figures = [band_figures(folder, args.band_start, name, corner) for folder, name, corner in runs]
    except (RecordError, ValueError) as error:
        print(f"noise_band: {error}", file=sys.stderr)
        return 1
    lines = run_table(figures, args.band_start)
    if args.run:
        lines += [""] + corner_table(figures, args.band_start)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
