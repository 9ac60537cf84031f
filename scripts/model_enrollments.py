import argparse
import math
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from enroll import BENCH, BenchError, run_bench  # noqa: E402
from puf import poisson_binomial  # noqa: E402
from puf.metrics import bracket_flip_probability  # noqa: E402

ROWS = 16
COLUMNS = 16
CELLS = ROWS * COLUMNS
CONFIDENCE = 0.95
WORK = ROOT / "build" / "model_sv" / "enrollments"
NOTE = ROOT / "doc" / "model_enrollments.md"
PLOT = ROOT / "doc" / "model_enrollments.png"


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    row: int
    column: int
    response: int
    low: float
    high: float  # inf where no bisection step reversed the cell
    sigma: float

    @property
    def probability(self):
        return bracket_flip_probability(self.low, self.high, self.sigma)


# INPUTS

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not a finite number")
    return value


def _whole(text, where, limit):
    if not text.isdigit() or int(text) > limit:
        raise RecordError(f"{where}: '{text}' is not a whole number from 0 to {limit}")
    return int(text)


def read_cells(path):
    """The cell lines of a model parameter file, in row-major order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror or error})") from None
    cells = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "cell":
            continue
        where = f"{path}:{number}"
        if len(fields) != 7:
            raise RecordError(f"{where}: expected 'cell ROW COL RESPONSE LOW_A HIGH_A SIGMA_A'")
        row = _whole(fields[1], where, ROWS - 1)
        column = _whole(fields[2], where, COLUMNS - 1)
        response = _whole(fields[3], where, 1)
        low, high, sigma = (_number(field, where) for field in fields[4:])
        if high == -1:
            high = math.inf
        if low < 0 or high <= low or sigma <= 0:
            raise RecordError(f"{where}: expected 0 <= LOW < HIGH (or HIGH = -1) and SIGMA > 0")
        if (row, column) in cells:
            raise RecordError(f"{where}: cell {row} {column} given twice")
        cells[row, column] = Cell(row, column, response, low, high, sigma)
    if len(cells) != CELLS:
        raise RecordError(f"{path}: {len(cells)} cell lines, not {CELLS}")
    return [cells[divmod(index, COLUMNS)] for index in range(CELLS)]


def read_flips(path, enrollments):
    """Flips of each enrollment, one line each."""
    path = Path(path)
    try:
        lines = path.read_text().split()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror or error})") from None
    if len(lines) != enrollments:
        raise RecordError(f"{path}: {len(lines)} enrollments, not {enrollments}")
    return np.array([_whole(text, f"{path}: enrollment {index + 1}", CELLS) for index, text in enumerate(lines)])


# STATISTICS

def histogram(flips):
    flips = np.asarray(flips)
    if flips.ndim != 1 or flips.size == 0 or np.any(flips < 0):
        raise RecordError("flips must be a non-empty list of counts")
    return np.bincount(flips.astype(int))


def summarize(flips, probabilities):
    """The counted flips against the Poisson-binomial law of the cells' probabilities."""
    flips = np.asarray(flips)
    enrollments = flips.size
    law = poisson_binomial.distribution(probabilities)
    total_law = poisson_binomial.total_law(probabilities, enrollments)
    low, high = poisson_binomial.interval(total_law, CONFIDENCE)
    total = int(flips.sum())
    return {
        "enrollments": enrollments,
        "total": total,
        "expected": enrollments * poisson_binomial.mean(probabilities),
        "spread": math.sqrt(enrollments * poisson_binomial.variance(probabilities)),
        "interval": (low, high),
        "inside": low <= total <= high,
        "model_pct": 100.0 * total / (CELLS * enrollments),
        "estimate_pct": 100.0 * poisson_binomial.mean(probabilities) / CELLS,
        "counted": histogram(flips),
        "law": law,
    }


# NOTE AND PLOT

def tree_name():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=False)
        return result.returncode, result.stdout.strip()

    status, commit = git("rev-parse", "--short", "HEAD")
    if status != 0:
        return "a tree outside git"
    _, changes = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}" if not changes else f"commit {commit} with uncommitted changes"


def histogram_rows(summary):
    counted = summary["counted"]
    expected = summary["enrollments"] * summary["law"]
    last = max(counted.size - 1, int(np.max(np.nonzero(expected >= 0.5)[0], initial=0)))
    return [(k, int(counted[k]) if k < counted.size else 0, float(expected[k])) for k in range(last + 1)]


def format_note(summary, params, seed, command, cpu_seconds, tree):
    low, high = summary["interval"]
    verdict = "inside" if summary["inside"] else "outside"
    lines = [
        "<!-- Generated by scripts/model_enrollments.py (make model-enrollments); rerun it rather than edit. -->",
        "# Model noise flips over many enrollments",
        "",
        f"We ran the macro model under the sequencer in Icarus for {summary['enrollments']} enrollments, "
        f"with the parameter file {params} and noise seed {seed}, on {tree}. "
        f"The run took {cpu_seconds:.1f} s of CPU.",
        "",
        "```",
        command,
        "```",
        "",
        "At each enrollment the model draws a noise current for every cell and sets it against a "
        "balancing current drawn uniformly from the cell's bracket, so each cell flips with the "
        "probability of the transistor estimate, Phi(-x / sigma) averaged over the bracket. "
        "The flips of one enrollment then follow the Poisson-binomial law of the 256 cell "
        "probabilities, and their total over every enrollment follows that law summed over the "
        "enrollments.",
        "",
    ]
    if Path(params).parts[:2] == ("tests", "cases"):
        lines += ["The parameter file is a hand-made test input, not the output of transistor runs, "
                  "so these figures check the model's draw and say nothing of the macro.", ""]
    lines += [
        "| Figure | Value |",
        "|---|---|",
        f"| Enrollments | {summary['enrollments']} |",
        f"| Flips counted | {summary['total']} |",
        f"| Flips expected | {summary['expected']:.1f} (standard deviation {summary['spread']:.1f}) |",
        f"| {100 * CONFIDENCE:.0f}% interval of the count | {low} to {high} |",
        f"| Noise flips, model | {summary['model_pct']:.4f}% |",
        f"| Noise flips, estimate from the same cells | {summary['estimate_pct']:.4f}% |",
        "",
        f"The count lies {verdict} the interval.",
        "",
        "## Flips per enrollment",
        "",
        "| Flips | Enrollments | Expected |",
        "|---|---|---|",
    ]
    lines += [f"| {k} | {counted} | {expected:.1f} |" for k, counted, expected in histogram_rows(summary)]
    lines += ["", f"![Flips per enrollment against the law]({PLOT.name})", ""]
    return "\n".join(lines)


def plot(summary, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = histogram_rows(summary)
    flips = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=120)
    axes.bar(flips, [row[1] for row in rows], color="#9ab8d8", label="model")
    axes.plot(flips, [row[2] for row in rows], "o", color="#c0392b", label="Poisson-binomial law")
    axes.set_yscale("log")
    axes.set_ylim(bottom=0.3)
    axes.set_xticks(flips)
    axes.set_xlabel("flips in one enrollment")
    axes.set_ylabel("enrollments")
    axes.set_title(f"{summary['enrollments']} enrollments, {summary['total']} flips", fontsize=10)
    axes.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/model_enrollments.py"})
    plt.close(figure)


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise flips of the model over many enrollments.")
    parser.add_argument("--bench", default=str(BENCH), help="compiled model bench")
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--enrollments", type=int, default=1000)
    parser.add_argument("--work", default=str(WORK), help="folder for the flips file")
    parser.add_argument("--note", default=str(NOTE))
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args(argv)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    flips_path = work / "flips.txt"
    flips_path.unlink(missing_ok=True)
    try:
        cells = read_cells(args.params)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures = run_bench(args.bench, args.params, seed=args.seed, enrollments=args.enrollments, flips=flips_path)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        flips = read_flips(flips_path, args.enrollments)
        if figures["enrollments"] != args.enrollments or figures["noise_flips"] != int(flips.sum()):
            raise RecordError("the bench's totals disagree with its flips file")
        summary = summarize(flips, [cell.probability for cell in cells])
    except (BenchError, RecordError) as error:
        print(f"model_enrollments: {error}", file=sys.stderr)
        return 1

    cpu_seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    bench = Path(args.bench)
    if bench.is_absolute() and bench.is_relative_to(ROOT):
        bench = bench.relative_to(ROOT)
    command = (f"vvp -n {bench} +puf_params={args.params} +puf_seed={args.seed} "
               f"+enrollments={args.enrollments} +flips={flips_path.name}")
    Path(args.note).write_text(format_note(summary, args.params, args.seed, command, cpu_seconds, tree_name()))
    plot(summary, args.plot)
    low, high = summary["interval"]
    print(f"{summary['total']} flips in {summary['enrollments']} enrollments, {summary['expected']:.1f} expected, "
          f"{100 * CONFIDENCE:.0f}% interval {low} to {high}: {'inside' if summary['inside'] else 'outside'}")
    return 0 if summary["inside"] else 1


if __name__ == "__main__":
    sys.exit(main())
