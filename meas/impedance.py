"""Impedance figures of the plate: phase over a band and equivalent capacitance."""

import numpy as np

from .wrdata import MeasurementError


def phase_deg(z):
    """Phase of an impedance in degrees, in (-180, 180]."""
    return np.degrees(np.angle(z))


def band(freq, values, f_low, f_high):
    """Values from f_low to f_high, with both edges interpolated."""
    if freq[0] > f_low * (1 + 1e-9) or freq[-1] < f_high * (1 - 1e-9):
        raise MeasurementError(f"sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_low:g}..{f_high:g} Hz")
    inside = values[(freq > f_low) & (freq < f_high)]
    return np.concatenate(([at(freq, values, f_low)], inside, [at(freq, values, f_high)]))


def phase_range(freq, z, f_low, f_high):
    """Least and greatest phase of z between f_low and f_high."""
    phase = phase_deg(band(freq, z, f_low, f_high))
    return float(phase.min()), float(phase.max())


def at(freq, values, f):
    """Value at frequency f, interpolated on a log frequency axis."""
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"{f:g} Hz lies outside the sweep")
    log_f = np.log(freq)
    if np.iscomplexobj(values):
        return complex(np.interp(np.log(f), log_f, values.real) + 1j * np.interp(np.log(f), log_f, values.imag))
    return float(np.interp(np.log(f), log_f, values))


def capacitance(freq, z, f):
    """Parallel-model capacitance Im(1/z)/omega at frequency f."""
    admittance = at(freq, 1 / z, f)
    return admittance.imag / (2 * np.pi * f)


def turns_inductive(freq, z):
    """Lowest frequency where Im(z) turns from negative to positive, on a log frequency axis."""
    reactance = z.imag
    rising = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasurementError(f"the impedance never turns inductive from {freq[0]:g} to {freq[-1]:g} Hz")
    k = rising[0]
    fraction = reactance[k] / (reactance[k] - reactance[k + 1])
    return float(np.exp(np.log(freq[k]) + fraction * np.log(freq[k + 1] / freq[k])))
