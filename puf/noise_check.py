import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from puf.metrics import bracket_flip_probability
from puf.poisson_binomial import distribution
from puf.resolve import noise_estimate, noise_sample, read_runs
from puf.resolve_files import COLUMNS, ROWS, read_bisection, read_cells, read_noise, read_timing
from puf.runs import RunError, existing, run_responses

STEP = 2e-9          # s between noise samples, far above the pair's pole of a few MHz
LOWEST = 1.0         # Hz, the lowest noise frequency, as in the estimate
PADDING = 16         # record length over window, so the window sees its low frequencies
CONFIDENCE = 0.95
COUNT_FILE = "count.txt"


NoiseCheckError = RunError


# NOISE SYNTHESIS

def synthesize(generator, frequency, power, count, step, lowest=LOWEST, padding=PADDING):
    """count samples, step apart, of Gaussian noise with the one-sided density power(frequency).

    The record is padding times longer than the window and only its start is kept, so that
    frequencies down to 1 / (padding * window) are present; those from lowest up to there
    are constant over a readout and come in as one random offset.
    """
    if count < 2 or step <= 0:
        raise ValueError("the noise needs at least 2 samples and a positive step")
    length = count * padding
    duration = length * step
    bins = np.fft.rfftfreq(length, step)
    logs = np.log(frequency)
    density = np.exp(np.interp(np.log(np.maximum(bins, frequency[0])), logs, np.log(power)))
    spectrum = (generator.standard_normal(bins.size) + 1j * generator.standard_normal(bins.size))
    spectrum *= np.sqrt(density * duration / 4) / step
    spectrum[0] = 0
    if length % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    samples = np.fft.irfft(spectrum, length)[:count]

    slow = np.logspace(math.log10(lowest), math.log10(1 / duration), 200)
    slow_power = np.exp(np.interp(np.log(slow), logs, np.log(power)))
    return samples + generator.standard_normal() * math.sqrt(np.trapezoid(slow_power, slow))


# DECKS

def netlist_of(run_deck_path):
    """The circuit part of a resolve run's deck, with its cell file named by full path."""
    run_deck_path = Path(run_deck_path)
    lines = []
    for line in run_deck_path.read_text().splitlines():
        if line.strip().lower().startswith(".control"):
            return "\n".join(lines) + "\n"
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1].strip('"')).is_absolute():
            line = f".include {(run_deck_path.parent / words[1].strip(chr(34))).resolve()}"
        lines.append(line)
    raise NoiseCheckError(f"{run_deck_path}: no .control section")


def mismatch_seed(netlist):
    match = re.search(r"^\.option\s+seed=(\d+)", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NoiseCheckError("the resolve deck sets no mismatch seed")
    return int(match.group(1))


def noise_sources(generator, frequency, power, timing):
    """A differential current source across Q and QB of every cell, from the PCH edge to the end."""
    count = int((timing["t_stop"] - timing["t_pch"]) / STEP)
    times = timing["t_pch"] + STEP * np.arange(1, count + 1)
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            values = np.zeros(count) if generator is None else synthesize(generator, frequency, power, count, STEP)
            points = " ".join(f"{time:.6e} {value:.4e}" for time, value in zip(times, values))
            node = f"xr{row}.xc{column}"
            lines.append(f"inoise_{row}_{column} {node}.qb {node}.q pwl(0 0 {timing['t_pch']:.6e} 0 {points})")
    return "\n".join(lines) + "\n"


CONTROL = """.control
set noaskquit
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xr{$r}.xc{$c}.q) v(xr{$r}.xc{$c}.qb)
  end
end
tran 5n $&t_stop uic
let pre = floor(length(time) * (1 - mean(time ge (t_pre_end - 1e-13))) + 0.5)
let last = length(time) - 1
echo "# row col split_pre final" > COUNT_FILE
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let a = v(xr{$r}.xc{$c}.q)[pre] - v(xr{$r}.xc{$c}.qb)[pre]
    let f = v(xr{$r}.xc{$c}.q)[last] - v(xr{$r}.xc{$c}.qb)[last]
    echo "$r $c $&a $&f" >> COUNT_FILE
  end
end
.endc
.end
""".replace("COUNT_FILE", COUNT_FILE)


def count_deck(title, netlist, sources):
    return f"* {title}\n" + netlist.split("\n", 1)[1] + sources + CONTROL


# STATISTICS

def _poisson_cdf(count, mean):
    """P(X <= count) for a Poisson variable of the given mean."""
    if mean == 0:
        return 1.0
    term = math.exp(-mean)
    total = term
    for k in range(1, count + 1):
        term *= mean / k
        total += term
    return min(total, 1.0)


def poisson_interval(count, confidence=CONFIDENCE):
    """Exact two-sided interval for the mean of a Poisson count."""
    if count < 0 or count != int(count):
        raise ValueError(f"a count must be a whole number, not {count}")
    tail = (1 - confidence) / 2

    def solve(target, upper):
        low, high = 0.0, 10.0 + 10.0 * count
        for _ in range(200):
            middle = (low + high) / 2
            value = _poisson_cdf(count, middle) if upper else 1 - _poisson_cdf(count - 1, middle)
            if (value > target) == upper:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    lower = 0.0 if count == 0 else solve(tail, upper=False)
    return lower, solve(tail, upper=True)


def _probabilities(values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all((array >= 0) & (array <= 1)):
        raise ValueError("flip probabilities must be a non-empty list of numbers from 0 to 1")
    return array


def _whole(count, limit):
    if count != int(count) or not 0 <= count <= limit:
        raise ValueError(f"a count must be a whole number from 0 to {limit}, not {count}")
    return int(count)


def poisson_binomial(probabilities):
    """Distribution of the number of flips of independent cells with these flip probabilities."""
    return distribution(_probabilities(probabilities))


def count_test(count, probabilities):
    """Two-sided p-value of a flip count when each trial flips with its own probability."""
    distribution = poisson_binomial(probabilities)
    count = _whole(count, distribution.size - 1)
    below = float(np.sum(distribution[:count + 1]))
    above = float(np.sum(distribution[count:]))
    return min(1.0, 2 * min(below, above))


def _binomial_cdf(count, trials, probability):
    """P(X <= count) for a binomial variable."""
    return sum(math.comb(trials, k) * probability ** k * (1 - probability) ** (trials - k)
               for k in range(count + 1))


def binomial_interval(count, trials, confidence=CONFIDENCE):
    """Exact (Clopper-Pearson) two-sided interval for a flip probability."""
    if trials < 1 or trials != int(trials):
        raise ValueError(f"trials must be a positive whole number, not {trials}")
    count = _whole(count, trials)
    tail = (1 - confidence) / 2

    def solve(below, target):
        """The probability at which P(X <= below), falling with it, meets target."""
        low, high = 0.0, 1.0
        for _ in range(100):
            middle = (low + high) / 2
            if _binomial_cdf(below, trials, middle) > target:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    lower = 0.0 if count == 0 else solve(count - 1, 1 - tail)
    upper = 1.0 if count == trials else solve(count, tail)
    return lower, upper


# RUNS

def run_sample(folder, seeds, jobs, out):
    """Count the flips of one resolve sample under seeded noise; return its row of results."""
    folder = Path(folder)
    corner = read_cells(folder / "cells_corner.txt")
    brackets = read_bisection(folder / "bisect.txt")
    sample = read_noise(folder / "noise.txt")
    timing = read_timing(folder / "timing.txt")
    probabilities, sigmas = noise_estimate(corner, brackets, sample, read_runs(folder, brackets))
    frequency, power, _ = noise_sample(sample)
    netlist = netlist_of(existing(folder / "run.sp", "resolve deck"))
    seed = mismatch_seed(netlist)

    decks = {}
    for noise_seed in [0, *seeds]:
        run = Path(out) / folder.name / f"noise_{noise_seed}"
        run.mkdir(parents=True, exist_ok=True)
        (run / COUNT_FILE).unlink(missing_ok=True)
        generator = None if noise_seed == 0 else np.random.default_rng([seed, noise_seed])
        sources = noise_sources(generator, frequency, power, timing)
        (run / "deck.sp").write_text(count_deck(
            f"noise count, mismatch seed {seed}, noise seed {noise_seed}", netlist, sources))
        decks[noise_seed] = run

    finals = run_responses(decks, COUNT_FILE, jobs, lambda noise_seed: f"{folder.name} noise seed {noise_seed}")

    summary = compare(corner.bits, probabilities, sigmas, brackets, finals, seeds)
    return {"sample": folder.name, "seed": seed, **summary}


def cell_range(low, high, sigma):
    """Flip probabilities of a cell at the two ends of its bracket."""
    if not 0 <= low < high:
        raise ValueError(f"bracket must satisfy 0 <= low < high, not [{low}, {high}]")
    least = 0.0 if math.isinf(high) else bracket_flip_probability(high, math.inf, sigma)
    return least, bracket_flip_probability(low, math.inf, sigma)


def compare(decisions, probabilities, sigmas, brackets, finals, seeds):
    """Counted flips against the estimate.

    finals maps each noise seed (0 for the run without noise) to its response bits.
    The total count is tested against the distribution that the per-cell estimates
    give it; each listed cell's exact interval is set against its bracket's range.
    """
    seeds = list(seeds)
    if not seeds:
        raise ValueError("the comparison needs at least one noise seed")
    missing = [noise_seed for noise_seed in [0, *seeds] if noise_seed not in finals]
    if missing:
        raise NoiseCheckError(f"no response for noise seeds {missing}")
    decisions = np.asarray(decisions)
    probabilities = np.asarray(probabilities, dtype=float)
    differences = np.array([finals[noise_seed] != decisions for noise_seed in seeds])
    flips = differences.sum(axis=0)
    per_seed = differences.sum(axis=1)
    count = int(flips.sum())
    trials = len(seeds) * decisions.size
    lower, upper = poisson_interval(count)
    estimate = float(np.mean(probabilities))
    ranges = [cell_range(low, high, sigma) for low, high, sigma in zip(brackets.low, brackets.high, sigmas)]
    p_value = count_test(count, np.tile(probabilities, len(seeds)))
    readouts = poisson_binomial(probabilities) * len(seeds)
    cells = []
    for index in range(decisions.size):
        if probabilities[index] < 0.01 and flips[index] == 0:
            continue
        interval = binomial_interval(int(flips[index]), len(seeds))
        least, most = ranges[index]
        cells.append({"index": index, "sigma_pa": 1e12 * float(sigmas[index]),
                      "estimate": float(probabilities[index]), "least": least, "most": most,
                      "flips": int(flips[index]), "interval": interval,
                      "consistent": interval[0] <= most and least <= interval[1]})
    return {
        "noise_seeds": len(seeds),
        "sigma_pa": 1e12 * float(np.median(sigmas)),
        "estimate_pct": 100 * estimate,
        "least_pct": 100 * float(np.mean([least for least, _ in ranges])),
        "most_pct": 100 * float(np.mean([most for _, most in ranges])),
        "expected": len(seeds) * float(np.sum(probabilities)),
        "count": count,
        "count_pct": 100 * count / trials,
        "low_pct": 100 * lower / trials,
        "high_pct": 100 * upper / trials,
        "p_value": p_value,
        "agrees": p_value >= 1 - CONFIDENCE,
        "quiet_differences": int(np.count_nonzero(finals[0] != decisions)),
        "per_seed": [int(value) for value in per_seed],
        "readouts": [float(value) for value in readouts],
        "cells": cells,
    }


def format_report(corner, results):
    lines = [
        f"Noise check at {corner}: flips per readout under seeded transient noise against the estimate.",
        "Generated by benches/noise_check.py. A sample agrees when the two-sided p-value of its count,",
        f"under the distribution that the per-cell estimates give it, is {1 - CONFIDENCE:.2f} or more.",
        "",
        "| Sample | Mismatch seed | Noise seeds | Median sigma (pA) | Estimate (%) | Bracket range (%) "
        f"| Expected flips | Count | Count (%) | {100 * CONFIDENCE:.0f}% interval (%) | p-value | Agrees "
        "| Differences without noise |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        lines.append(
            f"| {result['sample']} | {result['seed']} | {result['noise_seeds']} | {result['sigma_pa']:.0f} "
            f"| {result['estimate_pct']:.3f} | {result['least_pct']:.3f} to {result['most_pct']:.3f} "
            f"| {result['expected']:.1f} | {result['count']} | {result['count_pct']:.3f} "
            f"| {result['low_pct']:.3f} to {result['high_pct']:.3f} | {result['p_value']:.3f} "
            f"| {'yes' if result['agrees'] else 'no'} | {result['quiet_differences']} |")

    lines += ["", "Flips in each readout:", "",
              "| Noise seed | " + " | ".join(result["sample"] for result in results) + " |",
              "|---|" + "---|" * len(results)]
    for number in range(results[0]["noise_seeds"] if results else 0):
        lines.append(f"| {number + 1} | " + " | ".join(str(result["per_seed"][number]) for result in results) + " |")

    for result in results:
        seen = np.bincount(result["per_seed"], minlength=len(result["readouts"]))
        shown = max(int(np.max(np.nonzero(seen)[0])), int(np.argmax(result["readouts"]))) + 2
        lines += ["", f"Readouts of {result['sample']} by their number of flips, counted and expected:", "",
                  "| Flips | Readouts | Expected |", "|---|---|---|"]
        for flips in range(min(shown, len(result["readouts"]))):
            lines.append(f"| {flips} | {seen[flips]} | {result['readouts'][flips]:.1f} |")

    for result in results:
        lines += ["", f"Cells of {result['sample']} with an estimate of 1% or more, or a counted flip:", "",
                  f"| Row | Column | Sigma (pA) | Estimate (%) | Bracket range (%) | Flips "
                  f"| {100 * CONFIDENCE:.0f}% interval (%) | Within the bracket |",
                  "|---|---|---|---|---|---|---|---|"]
        for cell in result["cells"]:
            row, column = divmod(cell["index"], COLUMNS)
            low, high = cell["interval"]
            lines.append(
                f"| {row} | {column} | {cell['sigma_pa']:.0f} | {100 * cell['estimate']:.2f} "
                f"| {100 * cell['least']:.2f} to {100 * cell['most']:.2f} | {cell['flips']} of {result['noise_seeds']} "
                f"| {100 * low:.1f} to {100 * high:.1f} | {'yes' if cell['consistent'] else 'no'} |")
    return "\n".join(lines) + "\n"


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_check")
    parser.add_argument("--resolve", required=True, help="out folder of a signoff sim of the resolve bench")
    parser.add_argument("--out", required=True, help="folder for the count runs and the report")
    parser.add_argument("--seeds", type=int, default=40, help="noise seeds for each mismatch sample")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args(argv)

    try:
        if arguments.seeds < 1 or arguments.jobs < 1:
            raise NoiseCheckError("--seeds and --jobs must be at least 1")
        resolve = Path(arguments.resolve)
        startup = existing(resolve / "spice" / ".spiceinit", "ngspice start-up file")
        folders = sorted(resolve.glob("spec/resolve/*_sample_*"))
        if not folders:
            raise NoiseCheckError(f"{resolve}: no resolve samples under spec/resolve")
        corners = {folder.name.rsplit("_sample_", 1)[0] for folder in folders}
        if len(corners) != 1:
            raise NoiseCheckError(f"{resolve}: samples of several corners {sorted(corners)}")
        os.environ["SPICE_USERINIT_DIR"] = str(startup.parent)
        seeds = list(range(1, arguments.seeds + 1))
        results = [run_sample(folder, seeds, arguments.jobs, arguments.out) for folder in folders]
    except (NoiseCheckError, ValueError, OSError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        return 1

    report = format_report(corners.pop(), results)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "noise_check.md").write_text(report)
    print(report, end="")
    return 0 if all(result["agrees"] for result in results) else 1
