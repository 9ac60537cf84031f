import math
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from puf import key_budget as kb

ROOT = Path(__file__).resolve().parent.parent


def exact_tail(n, p, t):
    """P[Binomial(n, p) > t] as a rational sum, independent of the code under test."""
    p = Fraction(p)
    return float(sum(math.comb(n, k) * p ** k * (1 - p) ** (n - k) for k in range(t + 1, n + 1)))


# TAIL

def test_tails_by_hand():
    assert kb.binomial_tail(3, 0.5, 1) == pytest.approx(0.5, rel=1e-15)
    assert kb.binomial_tail(4, 0.5, 3) == pytest.approx(1 / 16, rel=1e-15)
    assert kb.binomial_tail(255, 0.9, 254) == pytest.approx(0.9 ** 255, rel=1e-12)
    assert kb.binomial_tail(255, 0.9, 253) == pytest.approx(0.9 ** 255 + 255 * 0.9 ** 254 * 0.1, rel=1e-12)


def test_tail_ends():
    assert kb.binomial_tail(255, 0.003, 255) == 0.0
    assert kb.binomial_tail(255, 0.0, 0) == 0.0
    assert kb.binomial_tail(255, 1.0, 254) == 1.0
    assert kb.binomial_tail(255, 0.003, 0) == pytest.approx(1 - 0.997 ** 255, rel=1e-12)


@pytest.mark.parametrize("p, t", [("0.003", 10), ("0.0078", 15), ("0.001", 7), ("0.0001", 6), ("0.001", 12),
                                  ("0.25", 60), ("0.5", 127)])
def test_tail_against_an_exact_sum(p, t):
    assert kb.binomial_tail(255, float(p), t) == pytest.approx(exact_tail(255, Fraction(p), t), rel=1e-11)


def test_typed_in_tails():
    # from a rational sum over k = 11 .. 255 and k = 7 .. 255
    assert kb.binomial_tail(255, 0.003, 10) == pytest.approx(5.407890427831766e-10, rel=1e-11)
    assert kb.binomial_tail(255, 1e-4, 6) == pytest.approx(1.2527214563996894e-15, rel=1e-11)


# LEAST T

@pytest.mark.parametrize("rate, t", [(0.001, 7), (0.003, 10), (0.005, 12), (0.0078, 15)])
def test_least_t_of_the_key_budget_table(rate, t):
    assert kb.least_t(255, rate, 1e-9) == t
    assert kb.binomial_tail(255, rate, t) <= 1e-9 < kb.binomial_tail(255, rate, t - 1)


def test_least_t_at_the_ends():
    assert kb.least_t(255, 0.0, 1e-9) == 0
    assert kb.least_t(255, 1.0, 1e-9) == 255
    assert kb.least_t(255, 0.003, 0.5) < kb.least_t(255, 0.003, 1e-9) < kb.least_t(255, 0.003, 1e-15)


# ENTROPY

@pytest.mark.parametrize("q", [0.75, 0.25])
def test_min_entropy_takes_the_larger_side(q):
    assert kb.min_entropy(q) == pytest.approx(-math.log2(0.75))


def test_min_entropy_ends():
    assert kb.min_entropy(0.5) == 1.0
    assert kb.min_entropy(1.0) == 0.0


def test_entropy_left_of_the_key_budget_table():
    # 240 kept cells at 0.955 bit and t = 10 leave about 149 bits
    budget = kb.key_budget(0.003, 240, 0.516)
    assert budget.t == 10
    assert budget.syndrome_bits == 80
    assert budget.entropy_per_cell == pytest.approx(0.954557, abs=1e-6)
    assert budget.entropy_left == pytest.approx(240 * 0.9545570292 - 80, abs=1e-6)
    assert budget.tail == pytest.approx(5.407890427831766e-10, rel=1e-11)


# GARBLED INPUTS

@pytest.mark.parametrize("n, p, t", [(255, -0.01, 3), (255, 1.01, 3), (255, math.nan, 3), (255, math.inf, 3),
                                     (5, 0.1, 6), (math.inf, 0.1, 3), (255, 0.1, -1), (255, 0.1, 2.5),
                                     (0, 0.1, 0), (255, "0.1", 3), (255, 0.1, math.nan)])
def test_garbled_tail_input_fails(n, p, t):
    with pytest.raises(kb.BudgetError):
        kb.binomial_tail(n, p, t)


@pytest.mark.parametrize("target", [0.0, 1.0, -1e-9, math.nan])
def test_garbled_target_fails(target):
    with pytest.raises(kb.BudgetError):
        kb.least_t(255, 0.003, target)


@pytest.mark.parametrize("q", [-0.1, 1.5, math.nan])
def test_garbled_ones_fraction_fails(q):
    with pytest.raises(kb.BudgetError):
        kb.min_entropy(q)


def test_no_kept_cells_fails():
    with pytest.raises(kb.BudgetError):
        kb.entropy_left(0, 0.5, 3)


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "puf.key_budget", *arguments], cwd=ROOT, capture_output=True,
                          text=True, check=False)


def test_command_line_prints_t_tail_and_entropy():
    result = run("--rate", "0.003", "--kept", "240", "--ones", "0.516")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["t"] == "10"
    assert float(printed["tail"]) == pytest.approx(5.40789e-10, rel=1e-5)
    assert float(printed["entropy_left"]) == pytest.approx(149.094, abs=1e-3)


@pytest.mark.parametrize("arguments", [["--rate", "1.5", "--kept", "240", "--ones", "0.5"],
                                       ["--rate", "nan", "--kept", "240", "--ones", "0.5"],
                                       ["--rate", "0.003", "--kept", "0", "--ones", "0.5"],
                                       ["--rate", "0.003", "--kept", "240", "--ones", "2"]])
def test_command_line_refuses_garbled_input(arguments):
    result = run(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "key_budget:" in result.stderr


# UPPER LIMIT OF A RATE

def test_upper_limit_with_no_error_is_the_exact_one():
    # With no error the limit solves (1 - p)^n = 1 - confidence.
    assert kb.rate_upper_bound(0, 100) == pytest.approx(1 - 0.05 ** (1 / 100), rel=1e-9)
    assert kb.rate_upper_bound(0, 9000) == pytest.approx(3.33e-4, rel=0.01)


def test_upper_limit_of_one_in_ten_is_the_tabled_value():
    # The two-sided 95% Clopper-Pearson table gives 0.445 for one error in ten trials, the
    # one-sided limit at 97.5%. At one-sided 95% the limit solves (1-p)^10 + 10 p (1-p)^9 = 0.05.
    assert kb.rate_upper_bound(1, 10, 0.975) == pytest.approx(0.4450, abs=5e-4)
    p = kb.rate_upper_bound(1, 10)
    assert (1 - p) ** 10 + 10 * p * (1 - p) ** 9 == pytest.approx(0.05, rel=1e-6)
    assert kb.rate_upper_bound(1, 10, 0.99) > p


def test_upper_limit_lies_above_the_rate_seen():
    assert kb.rate_upper_bound(5, 1000) > 5 / 1000
    assert kb.rate_upper_bound(10, 10) == 1.0


@pytest.mark.parametrize("errors, trials, confidence", [(11, 10, 0.95), (-1, 10, 0.95), (1, 0, 0.95),
                                                        (1, 10, 1.0), (1, 10, 0.0), (1.5, 10, 0.95)])
def test_garbled_upper_limit_inputs_fail(errors, trials, confidence):
    with pytest.raises(kb.BudgetError):
        kb.rate_upper_bound(errors, trials, confidence)
