import math
import numbers
from itertools import combinations

import numpy as np


# INPUT CHECKS

def _values(values, name):
    try:
        array = np.asarray(values)
    except ValueError:
        raise ValueError(f"{name} must be a one-dimensional sequence of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional sequence")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} holds a value that is not a number")
    array = array.astype(float)
    if np.isnan(array).any():
        raise ValueError(f"{name} holds NaN")
    return array


def _finite(values, name):
    array = _values(values, name)
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds an infinite value")
    return array


def _bits(values, name):
    array = _values(values, name)
    if not np.isin(array, (0.0, 1.0)).all():
        raise ValueError(f"{name} holds a value other than 0 and 1")
    return array.astype(np.int8)


def _same_length(first, second, names):
    if first.size != second.size:
        raise ValueError(f"{names[0]} has {first.size} entries but {names[1]} has {second.size}")


def _scalar(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    return number


# RESPONSES

def bits_from_splits(splits, name="splits"):
    """Response bits of a set of cells: 1 where V(Q) - V(QB) > 0."""
    return (_finite(splits, name) > 0).astype(np.int8)


def fhd(first, second):
    """Fractional Hamming distance, the mean of the bit differences.

    As in "Reliable Memory PUF Design for Low-Power Applications", Section II-C, equation 1.
    """
    a = _bits(first, "first response")
    b = _bits(second, "second response")
    _same_length(a, b, ("first response", "second response"))
    return float(np.mean(a != b))


def ones_fraction(bits):
    return float(np.mean(_bits(bits, "response")))


def pairwise_fhd(responses):
    """FHD of every pair (i, j), i < j, in the order of combinations()."""
    responses = list(responses)
    if len(responses) < 2:
        raise ValueError(f"pairwise FHD needs at least 2 responses, got {len(responses)}")
    checked = [_bits(bits, f"response {index}") for index, bits in enumerate(responses)]
    for index, bits in enumerate(checked[1:], start=1):
        _same_length(checked[0], bits, ("response 0", f"response {index}"))
    return [float(np.mean(checked[i] != checked[j]))
            for i, j in combinations(range(len(checked)), 2)]


def uniqueness(responses):
    """Mean FHD over all pairs of responses (the same paper, Section II-C)."""
    return float(np.mean(pairwise_fhd(responses)))


# SPLITS AND NOISE

def split_spread(splits):
    """Sample standard deviation of the splits."""
    array = _finite(splits, "splits")
    if array.size < 2:
        raise ValueError("the split spread needs at least 2 cells")
    return float(np.std(array, ddof=1))


def noise_flip_estimate(splits, sigma):
    """Mean over the cells of Phi(-|s| / sigma)."""
    array = _finite(splits, "splits")
    sigma = _scalar(sigma, "noise sigma")
    if sigma <= 0:
        raise ValueError(f"noise sigma must be positive, not {sigma}")
    scale = sigma * math.sqrt(2.0)
    return float(np.mean([0.5 * math.erfc(abs(split) / scale) for split in array]))


def decision_agreement(splits, finals):
    """Share of cells whose final state has the sign of their split."""
    split_bits = bits_from_splits(splits)
    final_bits = bits_from_splits(finals, "final states")
    _same_length(split_bits, final_bits, ("splits", "final states"))
    return float(np.mean(split_bits == final_bits))


# PRECHARGE LOOP

def loop_gain(gm_n1, gds_n1, gm_p3, gds_p3, gm_n2, gds_n2, gm_p4, gds_p4):
    """Loop gain of the precharge pair, the product of its two half gains.

    Each half is the pull-down's gm over the conductance at its drain, which
    is the diode-connected precharge PMOS (gm + gds) and the pull-down's gds.
    """
    values = {name: _scalar(value, name) for name, value in
              (("gm_n1", gm_n1), ("gds_n1", gds_n1), ("gm_p3", gm_p3), ("gds_p3", gds_p3),
               ("gm_n2", gm_n2), ("gds_n2", gds_n2), ("gm_p4", gm_p4), ("gds_p4", gds_p4))}
    negative = [name for name, value in values.items() if value < 0]
    if negative:
        raise ValueError(f"conductances must not be negative: {', '.join(negative)}")
    load_q = values["gm_p3"] + values["gds_p3"] + values["gds_n1"]
    load_qb = values["gm_p4"] + values["gds_p4"] + values["gds_n2"]
    if load_q == 0 or load_qb == 0:
        raise ValueError("the conductance at Q or QB is zero")
    return values["gm_n1"] / load_q * values["gm_n2"] / load_qb
