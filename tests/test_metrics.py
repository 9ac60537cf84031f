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


# NOISE FLIPS

def port_spectrum(density, conductance=-0.2e-6, capacitance=10e-15, probe_ohms=1e5, corner=0.0):
    """.noise densities of a first-order port with white (and 1/f above corner) input noise."""
    frequency = np.logspace(0, 9, 46)
    current = density * np.sqrt(1 + corner / frequency)
    total = conductance + 1 / probe_ohms
    voltage = current / np.abs(total + 2j * np.pi * frequency * capacitance)
    return frequency, current, voltage


def test_power_law_integral_is_exact_for_white_and_flicker():
    frequency = np.logspace(0, 9, 10)
    assert metrics.power_law_integral(frequency, 1 / frequency) == pytest.approx(math.log(1e9), rel=1e-6, abs=0)
    assert metrics.power_law_integral(frequency, np.full(10, 2.0)) == pytest.approx(2 * (1e9 - 1), rel=1e-6, abs=0)
    assert metrics.power_law_integral([1.0, 2.0], [1.0, 4.0]) == pytest.approx(7 / 3, rel=1e-6, abs=0)


@pytest.mark.parametrize("x, y", [([1.0], [1.0]), ([2.0, 1.0], [1.0, 1.0]), ([0.0, 1.0], [1.0, 1.0]),
                                  ([1.0, 2.0], [1.0, 0.0]), ([1.0, 2.0], [1.0]), ([1.0, np.nan], [1.0, 1.0])])
def test_power_law_integral_rejects_bad_input(x, y):
    with pytest.raises(ValueError):
        metrics.power_law_integral(x, y)


def test_port_admittance_of_a_regenerating_port():
    conductance, capacitance = metrics.port_admittance(*port_spectrum(1e-13), 1e5)
    assert conductance == pytest.approx(-0.2e-6, rel=1e-6, abs=0)
    assert capacitance == pytest.approx(10e-15, rel=1e-6, abs=0)


def test_port_admittance_does_not_follow_the_probe():
    near = metrics.port_admittance(*port_spectrum(1e-13, probe_ohms=1e4), 1e4)
    far = metrics.port_admittance(*port_spectrum(1e-13, conductance=0.3e-6, probe_ohms=1e6), 1e6)
    assert near == pytest.approx((-0.2e-6, 10e-15), rel=1e-5, abs=0)
    assert far == pytest.approx((0.3e-6, 10e-15), rel=1e-5, abs=0)


def test_port_admittance_reads_the_capacitance_where_it_shows():
    # A stiff probe and a conductance that grows by 2 uS above 10 kHz: the lowest
    # frequency's conductance no longer holds at 100 MHz, and the capacitance must not
    # take the difference.
    frequency = np.logspace(0, 8, 17)
    omega = 2j * np.pi * frequency
    admittance = 1e-4 - 0.2e-6 + 2e-6 * omega / (omega + 2 * np.pi * 1e4) + omega * 10e-15
    current = np.full(17, 1e-13)
    conductance, capacitance = metrics.port_admittance(frequency, current, current / np.abs(admittance), 1e4)
    assert conductance == pytest.approx(-0.2e-6, rel=2e-3, abs=0)
    assert capacitance == pytest.approx(10e-15, rel=2e-3, abs=0)


@pytest.mark.parametrize("change", ["short", "zero", "probe", "length", "nan", "falling"])
def test_port_admittance_rejects_bad_spectra(change):
    frequency, current, voltage = port_spectrum(1e-13)
    probe = 1e5
    if change == "short":
        frequency, current, voltage = frequency[:2], current[:2], voltage[:2]
    elif change == "zero":
        current[3] = 0.0
    elif change == "probe":
        probe = -1e5
    elif change == "length":
        voltage = voltage[:-1]
    elif change == "falling":
        point = int(np.argmin(np.abs(frequency - 1e8)))
        voltage[point] = voltage[point - 1] * 1.01
    else:
        voltage[5] = np.nan
    with pytest.raises(ValueError):
        metrics.port_admittance(frequency, current, voltage, probe)


WHITE = (np.logspace(0, 9, 46), np.full(46, 1e-26))


def test_carried_noise_of_an_integrating_port():
    time = np.linspace(1e-9, 601e-9, 301)
    sigma = metrics.carried_noise(time, (time - time[0] + 1e-12) / 10e-15, 10e-15, *WHITE)
    assert sigma == pytest.approx(math.sqrt(1e-26 / (2 * 600e-9)), rel=2e-3, abs=0)


@pytest.mark.parametrize("growing", [True, False])
def test_carried_noise_of_a_first_order_port(growing):
    capacitance, conductance = 10e-15, 0.2e-6
    tau = capacitance / conductance
    time = np.linspace(0, 40 * tau, 4001)[1:]
    if growing:
        response = (np.exp(time / tau) - 1) / conductance
    else:
        response = (1 - np.exp(-time / tau)) / conductance
    sigma = metrics.carried_noise(time, response, capacitance, *WHITE)
    assert sigma == pytest.approx(math.sqrt(1e-26 * conductance / (4 * capacitance)), rel=3e-3, abs=0)


def test_carried_noise_of_a_short_growth_and_of_flicker():
    capacitance, conductance = 10e-15, 0.2e-6
    tau = capacitance / conductance
    time = np.linspace(0, 2 * tau, 2001)[1:]
    response = (np.exp(time / tau) - 1) / conductance
    sigma = metrics.carried_noise(time, response, capacitance, *WHITE)
    growth = math.exp(2.0)
    assert sigma ** 2 == pytest.approx(1e-26 / (4 * tau) * (growth + 1) / (growth - 1), rel=5e-3, abs=0)

    frequency = np.logspace(0, 9, 46)
    flicker = metrics.carried_noise(time, response, capacitance, frequency, 1e-26 * (1 + 1e6 / frequency))
    assert flicker > 1.5 * sigma


@pytest.mark.parametrize("change", ["negative", "short", "order", "capacitance", "power", "length"])
def test_carried_noise_rejects_bad_input(change):
    time = np.linspace(1e-9, 100e-9, 50)
    response = time / 10e-15
    capacitance = 10e-15
    frequency, power = WHITE
    if change == "negative":
        response[10] = -1.0
    elif change == "short":
        time, response = time[:2], response[:2]
    elif change == "order":
        time = time[::-1]
    elif change == "capacitance":
        capacitance = 0.0
    elif change == "power":
        power = np.zeros(46)
    else:
        response = response[:-1]
    with pytest.raises(ValueError):
        metrics.carried_noise(time, response, capacitance, frequency, power)


def test_bracket_flip_probability_known_values():
    sigma = 0.3e-9
    assert metrics.bracket_flip_probability(0.0, math.inf, sigma) == 0.5
    assert metrics.bracket_flip_probability(sigma, math.inf, sigma) == pytest.approx(PHI_MINUS_1, rel=1e-6, abs=0)
    grid = np.linspace(0.0, 2.0, 200_001)
    average = np.mean([0.5 * math.erfc(x / math.sqrt(2)) for x in grid[::100]])
    assert metrics.bracket_flip_probability(0.0, 2 * sigma, sigma) == pytest.approx(0.19522579, rel=1e-5, abs=0)
    assert metrics.bracket_flip_probability(0.0, 2 * sigma, sigma) == pytest.approx(average, rel=1e-3, abs=0)
    narrow = metrics.bracket_flip_probability(sigma * (1 - 1e-6), sigma * (1 + 1e-6), sigma)
    assert narrow == pytest.approx(PHI_MINUS_1, rel=1e-6, abs=0)


def test_bracket_flip_probability_falls_with_the_bracket_and_rises_with_sigma():
    assert (metrics.bracket_flip_probability(0.3e-9, 0.6e-9, 0.3e-9)
            > metrics.bracket_flip_probability(0.6e-9, 1.2e-9, 0.3e-9))
    assert (metrics.bracket_flip_probability(0.6e-9, 1.2e-9, 0.6e-9)
            > 2 * metrics.bracket_flip_probability(0.6e-9, 1.2e-9, 0.3e-9))


@pytest.mark.parametrize("low, high, sigma", [
    (0.6e-9, 0.3e-9, 0.3e-9), (0.3e-9, 0.3e-9, 0.3e-9), (-0.1e-9, 0.3e-9, 0.3e-9),
    (0.0, 0.3e-9, 0.0), (0.0, 0.3e-9, -1e-9), (math.inf, math.inf, 0.3e-9),
    (0.0, float("nan"), 0.3e-9), (0.0, "1e-9", 0.3e-9), (None, 1e-9, 0.3e-9), (0.0, 1e-9, True),
])
def test_bracket_flip_probability_rejects_bad_input(low, high, sigma):
    with pytest.raises(ValueError):
        metrics.bracket_flip_probability(low, high, sigma)


def test_noise_flip_estimate_is_the_mean_over_cells():
    sigma = 0.3e-9
    lows = [0.0, sigma, 0.0]
    highs = [math.inf, math.inf, 2 * sigma]
    assert metrics.noise_flip_estimate(lows, highs, sigma) == pytest.approx((0.5 + PHI_MINUS_1 + 0.19522579) / 3, rel=1e-6, abs=0)
    assert metrics.noise_flip_estimate(lows[::-1], highs[::-1], sigma) == pytest.approx(
        metrics.noise_flip_estimate(lows, highs, sigma), rel=1e-6, abs=0)


@pytest.mark.parametrize("lows, highs", [([0.0, 0.0], [1e-9]), ([], []), ([0.0, np.nan], [1e-9, 1e-9])])
def test_noise_flip_estimate_rejects_bad_brackets(lows, highs):
    with pytest.raises(ValueError):
        metrics.noise_flip_estimate(lows, highs, 0.3e-9)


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
