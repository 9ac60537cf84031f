import math

import numpy as np

from puf.resolve_files import ResolveFileError

YEAR = 365.25 * 86400           # s
YEAR_BAND_START = 1 / YEAR      # Hz, one cycle a year
FIT_DECADES = 1.0               # lowest part of a spectrum that sets its slope


def _spectrum(frequency, power):
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power.shape:
        raise ResolveFileError(f"frequency and power must be one-dimensional and of one length, "
                               f"not {frequency.shape} and {power.shape}")
    if not (np.isfinite(frequency).all() and np.isfinite(power).all()):
        raise ResolveFileError("the spectrum holds a value that is not a finite number")
    if (frequency <= 0).any() or (power <= 0).any():
        raise ResolveFileError("frequencies and noise power must be positive")
    if (np.diff(frequency) <= 0).any():
        raise ResolveFileError("frequencies do not increase")
    return frequency, power


def low_slope(frequency, power, decades=FIT_DECADES):
    """Exponent of power against frequency over the lowest decades of a spectrum (-1 for 1/f).

    A least-squares line through log power against log frequency.
    """
    frequency, power = _spectrum(frequency, power)
    part = frequency <= frequency[0] * 10 ** decades * (1 + 1e-9)
    if np.count_nonzero(part) < 2:
        raise ResolveFileError(f"the spectrum has {np.count_nonzero(part)} point in its lowest "
                               f"{decades:g} decade, and a slope needs 2")
    slope, _ = np.polyfit(np.log(frequency[part]), np.log(power[part]), 1)
    return float(slope)


def added_power(frequency, power, band_start):
    """Power (A^2) that the spectrum adds from band_start up to its first point, and the slope used.

    Below its first point the spectrum is taken as the power law of its lowest decade,
    through the first point.
    """
    frequency, power = _spectrum(frequency, power)
    if isinstance(band_start, bool) or not isinstance(band_start, (int, float)) or not 0 < band_start < math.inf:
        raise ResolveFileError(f"the band must start at a positive frequency, not {band_start!r}")
    if band_start > frequency[0]:
        raise ResolveFileError(f"the band start {band_start:.3g} Hz lies above the spectrum's first point "
                               f"{frequency[0]:.3g} Hz, and the band can only be widened")
    slope = low_slope(frequency, power)
    exponent = slope + 1
    ratio = band_start / frequency[0]
    if abs(exponent) < 1e-9:
        extent = -math.log(ratio)
    else:
        extent = (1 - ratio ** exponent) / exponent
    return float(power[0] * frequency[0] * extent), slope


def sample_added_power(sample, band_start):
    """Mean power that the sampled cells' input-referred spectra add below their first point,
    and each cell's slope, in the order of the sample."""
    pieces = [added_power(spectrum.frequency, spectrum.input_density ** 2, band_start) for spectrum in sample.spectra]
    return float(np.mean([power for power, _ in pieces])), [slope for _, slope in pieces]
