"""Gain, match and stability figures of a two-port from its S-parameters.

Every function takes the frequencies in Hz and the S-matrices as an array of
shape (points, 2, 2), as scikit-rf holds them (s[:, 1, 0] is S21).
"""

import numpy as np

from . import MeasurementError


def determinant(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollet_k(s):
    """Rollet's stability factor, infinite where S12 S21 is zero."""
    delta = determinant(s)
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2
    loop = 2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(loop > 0, numerator / np.where(loop > 0, loop, 1), np.inf)


def edwards_sinsky_mu(s):
    """Edwards and Sinsky's mu: the distance from the centre of the Smith chart to the
    nearest load that makes the input reflection 1. mu above 1 alone is necessary and
    sufficient for unconditional stability, where K needs |Delta| under 1 beside it."""
    delta = determinant(s)
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2
    denominator = np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1), np.inf)


def band_mask(frequency, start, stop):
    # Accept points a part in 1e9 outside the band, so band edges written
    # with rounding still count.
    tolerance = 1e-9 * max(abs(start), abs(stop))
    mask = (frequency >= start - tolerance) & (frequency <= stop + tolerance)
    if not np.any(mask):
        raise MeasurementError(f"no frequency point between {start:g} and {stop:g} Hz")
    return mask


def k_min(frequency, s, start, stop):
    return float(np.min(rollet_k(s)[band_mask(frequency, start, stop)]))


def mu_min(frequency, s, start, stop):
    return float(np.min(edwards_sinsky_mu(s)[band_mask(frequency, start, stop)]))


def delta_max(frequency, s, start, stop):
    return float(np.max(np.abs(determinant(s))[band_mask(frequency, start, stop)]))


def to_db(magnitude):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude)


def interpolate(frequency, values, at):
    """Complex value at one frequency, linear in real and imaginary parts."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return np.interp(at, frequency, values.real) + 1j * np.interp(at, frequency, values.imag)


def s21_db(frequency, s, at):
    return float(to_db(np.abs(interpolate(frequency, s[:, 1, 0], at))))


def largest_db(frequency, values, start, stop):
    """Largest magnitude of one S-parameter in the band, band edges included by interpolation."""
    inside = np.abs(values[band_mask(frequency, start, stop)])
    edges = [np.abs(interpolate(frequency, values, edge)) for edge in (start, stop)]
    return float(to_db(max(np.max(inside), *edges)))


def s11_max_db(frequency, s, start, stop):
    return largest_db(frequency, s[:, 0, 0], start, stop)


def s22_max_db(frequency, s, start, stop):
    return largest_db(frequency, s[:, 1, 1], start, stop)


def s21_band_db(frequency, s, start, stop):
    """Least and largest |S21| in the band in dB, band edges included by interpolation."""
    values = s[:, 1, 0]
    inside = np.abs(values[band_mask(frequency, start, stop)])
    edges = [np.abs(interpolate(frequency, values, edge)) for edge in (start, stop)]
    magnitudes = np.concatenate((inside, edges))
    return float(to_db(np.min(magnitudes))), float(to_db(np.max(magnitudes)))


def peak_frequency(frequency, s, start, stop):
    """Frequency of the largest |S21| in the band's sweep points."""
    mask = band_mask(frequency, start, stop)
    return float(frequency[mask][np.argmax(np.abs(s[mask, 1, 0]))])
