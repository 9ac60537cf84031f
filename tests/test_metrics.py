import math

import numpy as np
import pytest

from puf import metrics

PHI_MINUS_1 = 0.15865525393145707


# FRACTIONAL HAMMING DISTANCE

def test_fhd_of_known_pairs():
    assert metrics.fhd([0, 1, 0, 1], [0, 0, 1, 1]) == 0.5
    assert metrics.fhd([0, 0, 0, 0], [0, 0, 0, 1]) == 0.25
    assert metrics.fhd([1, 1, 0, 1], [1, 1, 0, 1]) == 0.0
    assert metrics.fhd([1, 0, 1], [0, 1, 0]) == 1.0


def test_fhd_takes_boolean_arrays():
    assert metrics.fhd(np.array([True, False, False]), np.array([True, True, True])) == pytest.approx(2 / 3)


@pytest.mark.parametrize("first, second", [
    ([0, 1, 0], [0, 1]),
    ([0, 2], [0, 1]),
    ([0, 1], [0, -1]),
    ([0, float("nan")], [0, 1]),
    ([], []),
    (["0", "1"], [0, 1]),
    ("0101", "0011"),
    ([[0, 1], [1, 0]], [[0, 1], [1, 0]]),
    ([0, None], [0, 1]),
])
def test_fhd_rejects_bad_responses(first, second):
    with pytest.raises(ValueError):
        metrics.fhd(first, second)


def test_fhd_names_unequal_lengths():
    with pytest.raises(ValueError, match="3 entries but .* 2"):
        metrics.fhd([0, 1, 0], [0, 1])


# UNIFORMITY

def test_ones_fraction():
    assert metrics.ones_fraction([1, 1, 1, 0]) == 0.75
    assert metrics.ones_fraction([0, 0, 0, 1, 0, 0, 0, 0]) == 0.125


def test_ones_fraction_rejects_non_bits():
    with pytest.raises(ValueError, match="other than 0 and 1"):
        metrics.ones_fraction([1, 0.5])


def test_bits_from_splits_takes_the_sign():
    assert metrics.bits_from_splits([0.3, -0.2, 0.0, 1e-9]).tolist() == [1, 0, 0, 1]


# UNIQUENESS

def test_pairwise_fhd_in_pair_order():
    responses = [[0, 0, 0, 0], [0, 0, 0, 1], [0, 0, 1, 1]]
    assert metrics.pairwise_fhd(responses) == [0.25, 0.5, 0.25]
    assert metrics.uniqueness(responses) == pytest.approx(1 / 3)


def test_uniqueness_of_complementary_and_equal_responses():
    assert metrics.uniqueness([[0, 1, 1, 0], [1, 0, 0, 1]]) == 1.0
    assert metrics.uniqueness([[0, 1, 1, 0]] * 3) == 0.0


def test_uniqueness_of_random_responses_is_near_half():
    generator = np.random.default_rng(7)
    responses = generator.integers(0, 2, size=(8, 256))
    assert metrics.uniqueness(responses) == pytest.approx(0.5, abs=0.02)


def test_uniqueness_needs_two_responses():
    with pytest.raises(ValueError, match="at least 2"):
        metrics.uniqueness([[0, 1, 0, 1]])
    with pytest.raises(ValueError, match="at least 2"):
        metrics.uniqueness([])


def test_uniqueness_rejects_unequal_lengths():
    with pytest.raises(ValueError, match="response 2"):
        metrics.uniqueness([[0, 1, 0], [1, 1, 0], [1, 0]])


# SPLITS AND NOISE

def test_split_spread_is_the_sample_deviation():
    assert metrics.split_spread([0.0, 2.0]) == pytest.approx(math.sqrt(2))
    assert metrics.split_spread([1e-3, -1e-3, 1e-3, -1e-3]) == pytest.approx(1.1547005e-3)


def test_split_spread_needs_two_cells():
    with pytest.raises(ValueError, match="at least 2"):
        metrics.split_spread([1e-3])


def test_noise_flip_of_single_splits():
    assert metrics.noise_flip_estimate([2e-3], 2e-3) == pytest.approx(PHI_MINUS_1)
    assert metrics.noise_flip_estimate([-2e-3], 2e-3) == pytest.approx(PHI_MINUS_1)
    assert metrics.noise_flip_estimate([0.0], 1e-3) == 0.5
    assert metrics.noise_flip_estimate([4e-3], 2e-3) == pytest.approx(0.02275013194817922)


def test_noise_flip_is_the_mean_over_cells():
    splits = [0.2e-3, -2e-3, 4e-3, -4e-3]
    expected = (0.460172162722971 + PHI_MINUS_1 + 2 * 0.02275013194817922) / 4
    assert metrics.noise_flip_estimate(splits, 2e-3) == pytest.approx(expected)


@pytest.mark.parametrize("split_sigma, noise_sigma", [(30e-3, 3e-3), (33e-3, 1.65e-3)])
def test_noise_flip_of_gaussian_splits(split_sigma, noise_sigma):
    generator = np.random.default_rng(2024)
    splits = generator.normal(0.0, split_sigma, 200_000)
    expected = math.atan(noise_sigma / split_sigma) / math.pi
    estimate = metrics.noise_flip_estimate(splits, noise_sigma)
    assert estimate == pytest.approx(expected, rel=0.03)
    assert metrics.noise_flip_estimate(splits, 2 * noise_sigma) > 1.8 * expected


@pytest.mark.parametrize("sigma", [0.0, -1e-3, float("nan"), float("inf"), "1e-3", None, True])
def test_noise_flip_rejects_bad_sigma(sigma):
    with pytest.raises(ValueError, match="sigma"):
        metrics.noise_flip_estimate([1e-3, -1e-3], sigma)


@pytest.mark.parametrize("splits", [[], [1e-3, float("nan")], [1e-3, float("inf")], [[1e-3]]])
def test_noise_flip_rejects_bad_splits(splits):
    with pytest.raises(ValueError, match="splits"):
        metrics.noise_flip_estimate(splits, 1e-3)


def test_decision_agreement():
    assert metrics.decision_agreement([1e-3, 2e-3, -1e-3, -2e-3], [1.7, 1.7, -1.7, 1.7]) == 0.75
    assert metrics.decision_agreement([1e-3, 2e-3, -1e-3, -2e-3], [-1.7, -1.7, 1.7, -1.7]) == 0.25


def test_decision_agreement_rejects_unequal_lengths():
    with pytest.raises(ValueError, match="entries"):
        metrics.decision_agreement([1e-3, 2e-3], [1.7])


# PRECHARGE LOOP

LOOP = dict(gm_n1=2e-6, gds_n1=1e-7, gm_p3=3e-6, gds_p3=1e-7,
            gm_n2=1e-6, gds_n2=2e-7, gm_p4=4e-6, gds_p4=3e-7)


def test_loop_gain_of_known_pair():
    # 2 / (3 + 0.1 + 0.1) times 1 / (4 + 0.3 + 0.2)
    assert metrics.loop_gain(**LOOP) == pytest.approx(0.625 / 4.5)


def test_loop_gain_takes_positional_order():
    assert metrics.loop_gain(*LOOP.values()) == pytest.approx(0.625 / 4.5)
    swapped = dict(LOOP, gm_n1=LOOP["gm_p3"], gm_p3=LOOP["gm_n1"])
    assert metrics.loop_gain(**swapped) == pytest.approx(3 / 2.2 / 4.5)


def test_loop_gain_of_a_pair_that_latches():
    assert metrics.loop_gain(4e-6, 0, 1e-6, 0, 4e-6, 0, 1e-6, 0) == pytest.approx(16.0)


@pytest.mark.parametrize("name, value", [("gm_n1", -1e-6), ("gds_p4", float("nan")),
                                         ("gm_p3", float("inf")), ("gds_n2", "x")])
def test_loop_gain_rejects_bad_conductances(name, value):
    with pytest.raises(ValueError, match=name):
        metrics.loop_gain(**dict(LOOP, **{name: value}))


def test_loop_gain_rejects_a_node_without_load():
    with pytest.raises(ValueError, match="zero"):
        metrics.loop_gain(**dict(LOOP, gm_p3=0.0, gds_p3=0.0, gds_n1=0.0))
