"""Integration of an output noise density."""

import numpy as np

from .wrdata import MeasurementError


def integrate(freq, density, f_low, f_high):
    """RMS of a noise density (V/rtHz) between f_low and f_high.

    The power density goes through the trapezoid rule over the sweep's own points,
    so the sweep needs many points a decade; a white density comes out exact.
    """
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasurementError(f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_low:g}..{f_high:g} Hz")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    grid = np.unique(np.concatenate(([f_low, f_high], freq[(freq > f_low) & (freq < f_high)])))
    power = np.interp(np.log(grid), np.log(freq), density**2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def spot(freq, density, f):
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:g} Hz lies outside the sweep")
    return float(np.sqrt(np.interp(np.log(f), np.log(freq), density**2)))
