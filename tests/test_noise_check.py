import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from puf import noise_check
from puf.resolve_files import Brackets, read_cells

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "tests" / "cases" / "resolve_good"
SCRIPT = ROOT / "benches" / "noise_check.py"
FREQUENCY = np.logspace(0, 9, 46)


# NOISE SYNTHESIS

def test_synthesis_repeats_for_a_seed():
    power = np.full(46, 1e-26)
    first = noise_check.synthesize(np.random.default_rng([1, 2]), FREQUENCY, power, 300, 2e-9)
    again = noise_check.synthesize(np.random.default_rng([1, 2]), FREQUENCY, power, 300, 2e-9)
    other = noise_check.synthesize(np.random.default_rng([1, 3]), FREQUENCY, power, 300, 2e-9)
    assert first.shape == (300,)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=0.1, atol=0)


def test_synthesis_of_white_noise_has_its_level():
    generator = np.random.default_rng(5)
    samples = np.array([noise_check.synthesize(generator, FREQUENCY, np.full(46, 1e-26), 320, 2e-9)
                        for _ in range(400)])
    # A one-sided density S sampled every step has a variance of S / (2 step).
    assert samples.var() == pytest.approx(1e-26 / (2 * 2e-9), rel=0.05, abs=0)
    assert abs(np.mean(samples[:, :-1] * samples[:, 1:])) < 0.1 * samples.var()


def test_synthesis_of_flicker_reaches_the_window_mean():
    generator = np.random.default_rng(9)
    power = 1e-26 * (1 + 1e6 / FREQUENCY)
    means = np.array([noise_check.synthesize(generator, FREQUENCY, power, 320, 2e-9).mean()
                      for _ in range(1500)])
    window = 320 * 2e-9
    grid = np.logspace(0, 9, 20000)
    expected = np.trapezoid(1e-26 * (1 + 1e6 / grid) * np.sinc(grid * window) ** 2, grid)
    assert means.var() == pytest.approx(expected, rel=0.15, abs=0)


def test_synthesis_rejects_a_short_record():
    with pytest.raises(ValueError):
        noise_check.synthesize(np.random.default_rng(1), FREQUENCY, np.full(46, 1e-26), 1, 2e-9)


# STATISTICS

@pytest.mark.parametrize("count, low, high", [(0, 0.0, 3.6889), (1, 0.0253, 5.5716), (10, 4.7954, 18.3904)])
def test_poisson_interval(count, low, high):
    assert noise_check.poisson_interval(count) == pytest.approx((low, high), abs=2e-4)


def test_poisson_interval_rejects_a_fraction():
    with pytest.raises(ValueError):
        noise_check.poisson_interval(2.5)


def test_poisson_binomial_of_known_cells():
    assert noise_check.poisson_binomial([0.5, 0.5]) == pytest.approx([0.25, 0.5, 0.25], abs=1e-12)
    assert noise_check.poisson_binomial([0.1, 0.0]) == pytest.approx([0.9, 0.1, 0.0], abs=1e-12)
    probabilities = np.array([0.1, 0.2, 0.3, 0.45, 0.02])
    distribution = noise_check.poisson_binomial(probabilities)
    counts = np.arange(distribution.size)
    assert distribution.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(counts * distribution) == pytest.approx(probabilities.sum(), rel=1e-9)
    variance = np.sum(counts ** 2 * distribution) - probabilities.sum() ** 2
    assert variance == pytest.approx(np.sum(probabilities * (1 - probabilities)), rel=1e-9)


@pytest.mark.parametrize("probabilities", [[], [0.5, 1.5], [-0.1], [0.2, np.nan]])
def test_poisson_binomial_rejects_bad_probabilities(probabilities):
    with pytest.raises(ValueError):
        noise_check.poisson_binomial(probabilities)


def test_count_test_of_fair_coins():
    assert noise_check.count_test(0, [0.5] * 10) == pytest.approx(2 / 1024, rel=1e-9)
    assert noise_check.count_test(10, [0.5] * 10) == pytest.approx(2 / 1024, rel=1e-9)
    assert noise_check.count_test(5, [0.5] * 10) == 1.0


def test_count_test_catches_a_factor_of_two_either_way():
    estimate = [0.01] * 4000
    assert noise_check.count_test(40, estimate) > 0.5
    assert noise_check.count_test(20, estimate) < 0.01
    assert noise_check.count_test(80, estimate) < 0.01


@pytest.mark.parametrize("count", [-1, 3, 1.5])
def test_count_test_rejects_a_count_out_of_range(count):
    with pytest.raises(ValueError):
        noise_check.count_test(count, [0.5, 0.5])


@pytest.mark.parametrize("count, low, high", [(0, 0.0, 0.088097), (5, 0.041860, 0.268033),
                                              (20, 0.338018, 0.661982), (40, 0.911903, 1.0)])
def test_binomial_interval(count, low, high):
    assert noise_check.binomial_interval(count, 40) == pytest.approx((low, high), abs=2e-6)


@pytest.mark.parametrize("count, trials", [(41, 40), (-1, 40), (2, 0), (2.5, 40)])
def test_binomial_interval_rejects_bad_counts(count, trials):
    with pytest.raises(ValueError):
        noise_check.binomial_interval(count, trials)


def test_cell_range_of_a_bracket():
    sigma = 0.3e-9
    assert noise_check.cell_range(sigma, 2 * sigma, sigma) == pytest.approx((0.0227501, 0.1586553), rel=1e-5)
    assert noise_check.cell_range(0.0, math.inf, sigma) == (0.0, 0.5)
    with pytest.raises(ValueError):
        noise_check.cell_range(2 * sigma, sigma, sigma)


# COMPARISON

def brackets_of(low, high):
    return Brackets(side=np.ones(len(low)), low=np.array(low), high=np.array(high),
                    levels=np.zeros((1, len(low))))


def test_compare_counts_flips_per_seed_and_per_cell():
    sigma = 0.3e-9
    decisions = np.array([1, 0, 1, 0], dtype=np.int8)
    probabilities = np.array([0.4, 0.02, 0.0, 0.0])
    sigmas = np.full(4, sigma)
    brackets = brackets_of([0.0, 0.6e-9, 1.2e-9, 1.2e-9], [0.15e-9, 0.9e-9, math.inf, math.inf])
    finals = {0: decisions.copy(), 1: np.array([0, 0, 1, 0]), 2: np.array([0, 1, 1, 1]), 3: decisions.copy()}
    summary = noise_check.compare(decisions, probabilities, sigmas, brackets, finals, [1, 2, 3])
    assert summary["per_seed"] == [1, 3, 0]
    assert summary["count"] == 4
    assert summary["count_pct"] == pytest.approx(100 * 4 / 12)
    assert summary["expected"] == pytest.approx(3 * 0.42)
    assert summary["estimate_pct"] == pytest.approx(100 * 0.42 / 4)
    assert summary["quiet_differences"] == 0
    assert sum(summary["readouts"]) == pytest.approx(3.0)
    cells = {cell["index"]: cell for cell in summary["cells"]}
    assert sorted(cells) == [0, 1, 3]
    assert cells[0]["flips"] == 2 and cells[0]["consistent"]
    # One flip in three readouts lies far above what a balancing current of 1.2 nA or more allows.
    assert cells[3]["flips"] == 1 and cells[3]["most"] < 1e-4 and not cells[3]["consistent"]


def test_compare_tests_the_total_count_in_both_directions():
    decisions = np.zeros(256, dtype=np.int8)
    probabilities = np.full(256, 0.01)
    sigmas = np.full(256, 0.3e-9)
    brackets = brackets_of(np.full(256, 0.6e-9), np.full(256, 0.7e-9))
    seeds = list(range(1, 41))

    def summary(flips_per_seed):
        finals = {0: decisions.copy()}
        for noise_seed in seeds:
            finals[noise_seed] = decisions.copy()
            finals[noise_seed][:flips_per_seed] = 1
        return noise_check.compare(decisions, probabilities, sigmas, brackets, finals, seeds)

    assert summary(3)["agrees"] and summary(3)["count"] == 120
    assert not summary(1)["agrees"]
    assert not summary(6)["agrees"]


def test_compare_without_a_run_fails():
    decisions = np.zeros(4, dtype=np.int8)
    brackets = brackets_of([0.0] * 4, [1e-9] * 4)
    with pytest.raises(noise_check.NoiseCheckError, match="noise seeds \\[2\\]"):
        noise_check.compare(decisions, np.zeros(4), np.full(4, 1e-10), brackets,
                            {0: decisions, 1: decisions}, [1, 2])


# DECKS

def test_netlist_of_a_run_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n.option seed=4\n.include cells.spice\n.include /abs/models.spice\n"
                    "r1 a 0 1k\n.control\ntran 1n 1u\n.endc\n.end\n")
    netlist = noise_check.netlist_of(deck)
    assert netlist.splitlines() == ["* title", ".option seed=4", f".include {tmp_path / 'cells.spice'}",
                                    ".include /abs/models.spice", "r1 a 0 1k"]
    assert noise_check.mismatch_seed(netlist) == 4


def test_netlist_without_control_or_seed_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\nr1 a 0 1k\n.end\n")
    with pytest.raises(noise_check.NoiseCheckError, match="no .control"):
        noise_check.netlist_of(deck)
    with pytest.raises(noise_check.NoiseCheckError, match="no mismatch seed"):
        noise_check.mismatch_seed("* title\nr1 a 0 1k\n")


def test_quiet_sources_start_at_the_precharge_edge():
    timing = {"t_pch": 6.8e-7, "t_ramp": 1.32e-6, "t_stop": 1.72e-6}
    lines = noise_check.noise_sources(None, FREQUENCY, np.full(46, 1e-26), timing).splitlines()
    assert len(lines) == 256
    assert lines[17].startswith("inoise_1_1 xr1.xc1.qb xr1.xc1.q pwl(0 0 6.800000e-07 0 6.820000e-07 0.0000e+00 ")
    assert lines[17].endswith("1.720000e-06 0.0000e+00)")


# REPORT

def test_report_table():
    result = {"sample": "ff_sample_1", "seed": 1, "noise_seeds": 3, "sigma_pa": 312.4, "estimate_pct": 0.5361,
              "least_pct": 0.31, "most_pct": 0.92, "expected": 4.12, "count": 5, "count_pct": 0.651,
              "low_pct": 0.212, "high_pct": 1.519, "p_value": 0.62, "agrees": True, "quiet_differences": 0,
              "per_seed": [2, 0, 3], "readouts": [0.5, 1.2, 0.9, 0.3, 0.1],
              "cells": [{"index": 40, "sigma_pa": 301.0, "estimate": 0.45, "least": 0.3, "most": 0.5,
                         "flips": 2, "interval": (0.094, 0.992), "consistent": True}]}
    report = noise_check.format_report("ff", [result])
    assert ("| ff_sample_1 | 1 | 3 | 312 | 0.536 | 0.310 to 0.920 | 4.1 | 5 | 0.651 | 0.212 to 1.519 "
            "| 0.620 | yes | 0 |") in report
    assert "| 3 | 3 |" in report
    assert "| 0 | 1 | 0.5 |" in report and "| 3 | 1 | 0.3 |" in report
    assert "| 2 | 8 | 301 | 45.00 | 30.00 to 50.00 | 2 of 3 | 9.4 to 99.2 | yes |" in report


# COMMAND

STUB_CONTROL = ".control\n.endc\n"


def stub_resolve(tmp_path, broken=False):
    """A resolve run folder on a resistive stub whose cells hold the known run's decisions."""
    resolve = tmp_path / "resolve"
    folder = resolve / "spec" / "resolve" / "tt_sample_1"
    shutil.copytree(GOOD, folder)
    (resolve / "spice").mkdir(parents=True)
    (resolve / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    ones = read_cells(GOOD / "cells_corner.txt").bits
    lines = ["* stub", ".option seed=3", ".csparam t_pre_end = 1.32e-6", ".csparam t_stop = 1.72e-6",
             "vtop top 0 1.8"]
    for index in range(256):
        row, column = divmod(index, 16)
        node = f"xr{row}.xc{column}"
        high, low = ("q", "qb") if ones[index] else ("qb", "q")
        lines += [f"r{index}a top {node}.{high} 1k", f"r{index}b {node}.{high} 0 1k",
                  f"r{index}c top {node}.{low} 3k", f"r{index}d {node}.{low} 0 1k"]
    if broken:
        lines.append(".include nowhere.spice")
    (folder / "run.sp").write_text("\n".join(lines) + "\n" + STUB_CONTROL + ".end\n")
    return resolve


def run_check(resolve, out, *options):
    arguments = [sys.executable, str(SCRIPT), "--resolve", str(resolve), "--out", str(out), *options]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_check_on_a_stub_counts_no_flips(tmp_path):
    result = run_check(stub_resolve(tmp_path), tmp_path / "out", "--seeds", "2", "--jobs", "2")
    report = (tmp_path / "out" / "noise_check.md").read_text()
    row = [line for line in report.splitlines() if line.startswith("| tt_sample_1")][0].split(" | ")
    assert row[1:3] == ["3", "2"]
    assert row[7] == "0" and row[12] == "0 |"
    assert float(row[4]) > 0
    # The stub's estimate is far above a count of nothing, so the check reports a disagreement.
    assert float(row[10]) < 0.05 and row[11] == "no"
    assert result.returncode == 1


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_check_fails_when_a_simulation_fails(tmp_path):
    result = run_check(stub_resolve(tmp_path, broken=True), tmp_path / "out", "--seeds", "1")
    assert result.returncode == 1
    assert "noise_check:" in result.stderr
    assert not (tmp_path / "out" / "noise_check.md").exists()


@pytest.mark.parametrize("options, message", [
    (["--seeds", "0"], "at least 1"),
    ([], "ngspice start-up file"),
])
def test_check_fails_on_bad_input(tmp_path, options, message):
    result = run_check(tmp_path / "nowhere", tmp_path / "out", *options)
    assert result.returncode == 1
    assert message in result.stderr


def test_check_fails_without_samples(tmp_path):
    resolve = tmp_path / "resolve"
    (resolve / "spice").mkdir(parents=True)
    (resolve / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    result = run_check(resolve, tmp_path / "out")
    assert result.returncode == 1
    assert "no resolve samples" in result.stderr
