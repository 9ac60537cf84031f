import math

import numpy as np

TOLERANCE = 1e-12  # mass a truncated law may lose


def _probabilities(values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError("flip probabilities must be a flat list")
    if not np.all(np.isfinite(array)) or np.any((array < 0) | (array > 1)):
        raise ValueError("flip probabilities must lie in [0, 1]")
    return array


def distribution(probabilities):
    """P(k flips) for k = 0 .. n, for independent cells with these flip probabilities."""
    probabilities = _probabilities(probabilities)
    law = np.zeros(probabilities.size + 1)
    law[0] = 1.0
    for size, probability in enumerate(probabilities, start=1):
        law[1:size + 1] = law[1:size + 1] * (1 - probability) + law[:size] * probability
        law[0] *= 1 - probability
    return law


def mean(probabilities):
    return float(np.sum(_probabilities(probabilities)))


def variance(probabilities):
    probabilities = _probabilities(probabilities)
    return float(np.sum(probabilities * (1 - probabilities)))


# SUMS OF INDEPENDENT COUNTS

def repeated(law, times, limit):
    """Law of the sum of `times` independent counts drawn from `law`, exact up to `limit`.

    The result has limit + 1 entries, and the mass above limit is left out.
    """
    law = np.asarray(law, dtype=float)
    if law.ndim != 1 or law.size == 0 or not np.all(np.isfinite(law)) or np.any(law < 0):
        raise ValueError("a law must be a flat list of non-negative numbers")
    if times != int(times) or times < 0:
        raise ValueError(f"times must be a whole number, not {times}")
    if limit != int(limit) or limit < 0:
        raise ValueError(f"limit must be a whole number, not {limit}")
    times, limit = int(times), int(limit)

    def truncated(values):
        out = np.zeros(limit + 1)
        out[:min(values.size, limit + 1)] = values[:limit + 1]
        return out

    result = truncated(np.array([1.0]))
    power = truncated(law)
    while times:
        if times & 1:
            result = truncated(np.convolve(result, power))
        times >>= 1
        if times:
            power = truncated(np.convolve(power, power))
    return result


def total_law(probabilities, times):
    """Law of the total count of `times` enrollments of cells with these probabilities."""
    law = distribution(probabilities)
    most = (law.size - 1) * int(times)
    spread = math.sqrt(variance(probabilities) * times)
    limit = min(most, int(math.ceil(mean(probabilities) * times + 12 * spread + 20)))
    for _ in range(64):
        total = repeated(law, times, limit)
        if limit == most or 1 - total.sum() < TOLERANCE:
            return total
        limit = min(most, 2 * limit)
    raise ValueError("the total law did not converge")


def interval(law, confidence=0.95):
    """Central interval [low, high] of a count, with at most (1 - confidence) / 2 outside each end."""
    law = np.asarray(law, dtype=float)
    if not 0 < confidence < 1:
        raise ValueError(f"confidence must lie between 0 and 1, not {confidence}")
    if law.ndim != 1 or law.size == 0 or np.any(law < 0) or abs(law.sum() - 1) > 1e-9:
        raise ValueError("a law must be a flat list of non-negative numbers that sum to 1")
    tail = (1 - confidence) / 2
    cumulative = np.cumsum(law)
    low = int(np.searchsorted(cumulative, tail, side="right"))
    high = int(np.searchsorted(cumulative, 1 - tail, side="left"))
    return low, min(high, law.size - 1)
