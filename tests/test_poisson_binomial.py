import math

import numpy as np
import pytest

from puf import poisson_binomial as pb


def binomial(trials, probability):
    return np.array([math.comb(trials, k) * probability ** k * (1 - probability) ** (trials - k)
                     for k in range(trials + 1)])


# ONE ENROLLMENT

@pytest.mark.parametrize("probability", [0.0, 0.003, 0.3, 1.0])
def test_equal_probabilities_give_the_binomial_law(probability):
    law = pb.distribution([probability] * 40)
    assert law == pytest.approx(binomial(40, probability), abs=1e-15)
    assert pb.mean([probability] * 40) == pytest.approx(40 * probability)
    assert pb.variance([probability] * 40) == pytest.approx(40 * probability * (1 - probability))


@pytest.mark.parametrize("probabilities", [[0.2, 0.5], [0.5, 0.2]])
def test_two_cells_by_hand(probabilities):
    assert pb.distribution(probabilities) == pytest.approx([0.8 * 0.5, 0.2 * 0.5 + 0.8 * 0.5, 0.2 * 0.5])
    assert pb.mean(probabilities) == pytest.approx(0.7)
    assert pb.variance(probabilities) == pytest.approx(0.2 * 0.8 + 0.5 * 0.5)


def test_no_cells_never_flip():
    assert list(pb.distribution([])) == [1.0]


@pytest.mark.parametrize("probabilities", [[0.1, -0.01], [1.01], [float("nan")], [float("inf")], [[0.1, 0.2]]])
def test_probabilities_outside_the_unit_range_are_refused(probabilities):
    for function in (pb.distribution, pb.mean, pb.variance):
        with pytest.raises(ValueError):
            function(probabilities)


# MANY ENROLLMENTS

def test_repeated_law_is_the_law_of_all_cells():
    cells = [0.2, 0.5, 0.01]
    whole = pb.distribution(cells * 5)
    assert pb.repeated(pb.distribution(cells), 5, whole.size - 1) == pytest.approx(whole, abs=1e-15)
    assert pb.repeated(pb.distribution(cells), 5, 4) == pytest.approx(whole[:5], abs=1e-15)
    assert list(pb.repeated(pb.distribution(cells), 0, 3)) == [1.0, 0.0, 0.0, 0.0]


def test_total_law_keeps_its_mass_and_mean():
    cells = [0.004] * 20 + [0.3]
    total = pb.total_law(cells, 1000)
    assert total.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.dot(np.arange(total.size), total) == pytest.approx(1000 * pb.mean(cells), rel=1e-9)


@pytest.mark.parametrize("arguments", [([0.5, -0.5], 2, 3), ([0.5, 0.5], 1.5, 3), ([0.5, 0.5], 2, -1)])
def test_repeated_refuses_bad_arguments(arguments):
    with pytest.raises(ValueError):
        pb.repeated(*arguments)


# INTERVAL

@pytest.mark.parametrize("trials, probability, expected", [(100, 0.5, (40, 60)), (10, 0.1, (0, 3)), (10, 0.9, (7, 10))])
def test_interval_of_binomial_counts(trials, probability, expected):
    assert pb.interval(binomial(trials, probability), 0.95) == expected


def test_interval_refuses_a_law_that_is_not_one():
    with pytest.raises(ValueError):
        pb.interval([0.5, 0.4])
    with pytest.raises(ValueError):
        pb.interval([0.5, 0.5], confidence=1.0)
