import argparse
import math
import numbers
import sys
from dataclasses import dataclass

LENGTH = 255           # binary BCH code over GF(2^8)
SYNDROME_BITS = 8      # syndrome bits a unit of t
TARGET = 1e-9          # reproductions with more than t errors
KEY_BITS = 128


class BudgetError(ValueError):
    pass


# INPUT CHECKS

def _whole(value, name, least=0):
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Real):
        raise BudgetError(f"{name} must be a whole number, not {value!r}")
    if not math.isfinite(value) or value != int(value) or value < least:
        raise BudgetError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def _fraction(value, name):
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Real):
        raise BudgetError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not 0 <= value <= 1:
        raise BudgetError(f"{name} must lie in [0, 1], not {value}")
    return value


def _target(value):
    value = _fraction(value, "target")
    if not 0 < value < 1:
        raise BudgetError(f"target must lie strictly between 0 and 1, not {value}")
    return value


# BINOMIAL TAIL

def binomial_tail(n, p, t):
    """P[Binomial(n, p) > t].

    The terms above t are summed directly in log space, so a deep tail keeps its
    relative precision instead of being lost as 1 minus the rest.
    """
    n = _whole(n, "n", 1)
    p = _fraction(p, "p")
    t = _whole(t, "t")
    if t > n:
        raise BudgetError(f"t = {t} exceeds n = {n}")
    if t == n or p == 0:
        return 0.0
    if p == 1:
        return 1.0
    log_p = math.log(p)
    log_q = math.log1p(-p)
    logs = [math.log(math.comb(n, k)) + k * log_p + (n - k) * log_q for k in range(t + 1, n + 1)]
    top = max(logs)
    return min(1.0, math.exp(top) * math.fsum(math.exp(value - top) for value in logs))


def least_t(n, p, target=TARGET):
    """The least t whose tail P[Binomial(n, p) > t] is at most target."""
    n = _whole(n, "n", 1)
    p = _fraction(p, "p")
    target = _target(target)
    for t in range(n + 1):
        if binomial_tail(n, p, t) <= target:
            return t
    raise BudgetError(f"no t up to {n} meets {target}")


def rate_upper_bound(errors, trials, confidence=0.95):
    """Clopper-Pearson upper limit of an error probability from errors seen in trials: the p
    at which seeing at most that many errors has probability 1 - confidence."""
    errors = _whole(errors, "errors")
    trials = _whole(trials, "trials", 1)
    confidence = _target(confidence)
    if errors > trials:
        raise BudgetError(f"{errors} errors exceed {trials} trials")
    if errors == trials:
        return 1.0
    low, high = errors / trials, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if _at_most(trials, middle, errors) > 1 - confidence:
            low = middle
        else:
            high = middle
    return high


def _at_most(n, p, k):
    """P[Binomial(n, p) <= k], summed over its k + 1 terms in log space."""
    log_p, log_q = math.log(p), math.log1p(-p)
    logs = [math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1) + i * log_p + (n - i) * log_q
            for i in range(k + 1)]
    top = max(logs)
    return min(1.0, math.exp(top) * math.fsum(math.exp(value - top) for value in logs))


# MIN-ENTROPY

def min_entropy(q):
    """Min-entropy a cell, in bits, for a fraction q of ones."""
    q = _fraction(q, "ones fraction")
    return -math.log2(max(q, 1 - q))


def entropy_left(kept, q, t):
    kept = _whole(kept, "kept cells", 1)
    t = _whole(t, "t")
    return kept * min_entropy(q) - SYNDROME_BITS * t


@dataclass(frozen=True)
class Budget:
    rate: float
    kept: int
    ones: float
    t: int
    tail: float
    entropy_per_cell: float
    entropy_left: float

    @property
    def syndrome_bits(self):
        return SYNDROME_BITS * self.t


def key_budget(rate, kept, ones, length=LENGTH, target=TARGET):
    """t for the target at the kept-cell error rate, and the min-entropy left after the syndrome."""
    t = least_t(length, rate, target)
    return Budget(rate=float(rate), kept=_whole(kept, "kept cells", 1), ones=float(ones), t=t,
                  tail=binomial_tail(length, rate, t), entropy_per_cell=min_entropy(ones),
                  entropy_left=entropy_left(kept, ones, t))


def format_budget(budget):
    return "\n".join([
        f"t = {budget.t}",
        f"tail = {budget.tail:.6g}",
        f"syndrome_bits = {budget.syndrome_bits}",
        f"entropy_per_cell = {budget.entropy_per_cell:.6g}",
        f"entropy_left = {budget.entropy_left:.6g}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m puf.key_budget",
                                     description="Correcting power t and min-entropy left for a key.")
    parser.add_argument("--rate", type=float, required=True, help="error probability of a kept cell, a fraction")
    parser.add_argument("--kept", type=int, required=True, help="least kept cells of a die")
    parser.add_argument("--ones", type=float, required=True, help="fraction of ones among kept reference bits")
    parser.add_argument("--length", type=int, default=LENGTH, help="code length")
    parser.add_argument("--target", type=float, default=TARGET, help="largest tail above t")
    args = parser.parse_args(argv)
    try:
        budget = key_budget(args.rate, args.kept, args.ones, args.length, args.target)
    except BudgetError as error:
        print(f"key_budget: {error}", file=sys.stderr)
        return 1
    print(format_budget(budget))
    return 0


if __name__ == "__main__":
    sys.exit(main())
