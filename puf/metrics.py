import math
import numbers
from dataclasses import dataclass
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


# NOISE FLIPS

def _upper_tail(x):
    """Phi(-x) of the standard normal distribution."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def _tail_integral(u):
    """Integral of Phi(-t) for t from 0 to u."""
    if math.isinf(u):
        return 1.0 / math.sqrt(2.0 * math.pi)
    density = math.exp(-0.5 * u * u) / math.sqrt(2.0 * math.pi)
    return u * _upper_tail(u) - density + 1.0 / math.sqrt(2.0 * math.pi)


def power_law_integral(x, y):
    """Integral of y over x, with y a power law of x between neighbouring points.

    Exact for white and 1/f spectra, so a coarse logarithmic grid is enough.
    """
    x = _finite(x, "x")
    y = _finite(y, "y")
    _same_length(x, y, ("x", "y"))
    if x.size < 2:
        raise ValueError("the integral needs at least 2 points")
    if (x <= 0).any() or (np.diff(x) <= 0).any():
        raise ValueError("x must be positive and increasing")
    if (y <= 0).any():
        raise ValueError("y must be positive")
    ratio = x[1:] / x[:-1]
    exponent = np.log(y[1:] / y[:-1]) / np.log(ratio) + 1.0
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = y[:-1] * x[:-1] * np.where(flat, np.log(ratio), (ratio ** safe - 1.0) / safe)
    return float(np.sum(pieces))


def port_admittance(frequency, input_density, output_density, probe_ohms, at=100e6):
    """Conductance and capacitance of a cell's Q-QB port from its .noise transfer.

    The transfer is the output over the input density. The probe's conductance is taken
    off the lowest frequency's. The capacitance comes from the rise of |Y|^2 between the
    point nearest at and the one below it, so that a conductance that moves between the
    lowest frequency and there, or a stiff probe, does not enter it.
    """
    frequency = _finite(frequency, "frequency")
    current = _finite(input_density, "input density")
    voltage = _finite(output_density, "output density")
    _same_length(frequency, current, ("frequency", "input density"))
    _same_length(frequency, voltage, ("frequency", "output density"))
    probe_ohms = _scalar(probe_ohms, "probe resistance")
    if probe_ohms <= 0:
        raise ValueError(f"probe resistance must be positive, not {probe_ohms}")
    if frequency.size < 3:
        raise ValueError("the noise spectrum needs at least 3 points")
    if (frequency <= 0).any() or (current <= 0).any() or (voltage <= 0).any():
        raise ValueError("frequencies and noise densities must be positive")
    admittance = current / voltage
    point = max(1, int(np.argmin(np.abs(np.log(frequency / at)))))
    rise = admittance[point] ** 2 - admittance[point - 1] ** 2
    if rise <= 0:
        raise ValueError(f"no capacitance is seen below {frequency[point]:.3g} Hz")
    omega = 2 * math.pi * frequency[point - 1:point + 1]
    return admittance[0] - 1.0 / probe_ohms, math.sqrt(rise / (omega[1] ** 2 - omega[0] ** 2))


def _segment_transform(time, values, omega):
    """Integral of the piecewise-linear values times exp(-j omega t), exact on each segment."""
    start = time[:-1]
    width = np.diff(time)
    slope = np.diff(values) / width
    theta = omega[:, None] * width[None, :]
    small = np.abs(theta) < 1e-3
    safe_omega = np.where(omega == 0, 1.0, omega)[:, None]
    turn = np.exp(-1j * theta)
    constant = np.where(small, width * (1 - 0.5j * theta), (1 - turn) / (1j * safe_omega))
    linear = np.where(small, width ** 2 * (0.5 - 1j * theta / 3),
                      (turn * (1j * width / safe_omega + 1 / safe_omega ** 2) - 1 / safe_omega ** 2))
    pieces = np.exp(-1j * omega[:, None] * start[None, :]) * (values[:-1] * constant + slope * linear)
    return pieces.sum(axis=1)


def carried_noise(time, response, capacitance, frequency, power):
    """Noise current of one cell referred to a constant differential injection at its port.

    response is the cell's linear response (V/A) to a constant current switched on at
    time[0]; the noise is carried to time[-1]. The pair's differential mode is first
    order, C dv/dt = G(t) v + i, so the response gives the propagator
    Phi(T, t) = k(T) / k(t) * exp(-int_t^T du / (C k(u))), and an injection i(t) moves
    the state at T by int Phi(T, t) i(t) dt / C. Against a constant current the noise
    of one-sided density power(frequency) counts as
    sigma^2 = int power |W(f)|^2 df / W(0)^2, with W(f) = int Phi(T, t) exp(-j 2 pi f t) dt.
    """
    time = _finite(time, "time")
    response = _finite(response, "response")
    _same_length(time, response, ("time", "response"))
    frequency = _finite(frequency, "frequency")
    power = _finite(power, "noise power")
    _same_length(frequency, power, ("frequency", "noise power"))
    capacitance = _scalar(capacitance, "capacitance")
    if capacitance <= 0:
        raise ValueError(f"capacitance must be positive, not {capacitance}")
    if time.size < 3 or (np.diff(time) <= 0).any():
        raise ValueError("time needs at least 3 increasing points")
    if (response <= 0).any():
        raise ValueError("the response must be positive from the first point on")
    if frequency.size < 2 or (frequency <= 0).any() or (np.diff(frequency) <= 0).any() or (power <= 0).any():
        raise ValueError("frequencies and noise power must be positive and increasing")

    inverse = 1.0 / response
    held = np.concatenate([[0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(time))])
    propagator = response[-1] / response * np.exp(-(held[-1] - held) / capacitance)

    decades = math.log10(frequency[-1] / frequency[0])
    fine = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), int(20 * decades) + 2)
    density = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power)))
    local = time - time[-1]
    transform = _segment_transform(local, propagator, 2 * math.pi * fine)
    gain = _segment_transform(local, propagator, np.zeros(1))[0].real
    integrand = density * np.abs(transform) ** 2 * fine
    variance = float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(fine))))
    # Above the last frequency |W| falls as 1 / (2 pi f), since Phi(T, T) = 1.
    variance += density[-1] / (4 * math.pi ** 2 * fine[-1])
    return math.sqrt(variance) / gain


def bracket_flip_probability(low, high, sigma):
    """Flip probability of a cell whose balancing current lies between low and high.

    Phi(-x / sigma) is averaged over x uniform in the bracket; with no upper end it is
    Phi(-low / sigma), an upper bound.
    """
    low = _scalar(low, "lower end")
    sigma = _scalar(sigma, "noise sigma")
    if sigma <= 0:
        raise ValueError(f"noise sigma must be positive, not {sigma}")
    if isinstance(high, (bool, np.bool_)) or not isinstance(high, numbers.Real) or math.isnan(high):
        raise ValueError(f"upper end must be a number, not {high!r}")
    high = float(high)
    if low < 0 or high <= low:
        raise ValueError(f"bracket must satisfy 0 <= low < high, not [{low}, {high}]")
    if math.isinf(high):
        return _upper_tail(low / sigma)
    return (_tail_integral(high / sigma) - _tail_integral(low / sigma)) * sigma / (high - low)


def noise_flip_estimate(low, high, sigma):
    """Mean flip probability over cells with balancing currents in [low, high]."""
    lows = _values(low, "lower ends")
    highs = _values(high, "upper ends")
    _same_length(lows, highs, ("lower ends", "upper ends"))
    return float(np.mean([bracket_flip_probability(a, b, sigma) for a, b in zip(lows, highs)]))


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
