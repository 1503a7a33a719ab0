"""Noise of a sampled network from its .noise spectrum: per-sample variance and the aliased spectrum."""

import math

import numpy as np

BAND = (0.5, 250.0)
RATE = 256e3

# A spectrum that has fallen off keeps falling at least as 1/f^2 past the sweep, so its tail
# holds at most density^2 * frequency of the last point. That tail may be 1 % of the whole.
TAIL_SHARE = 0.01

# in-band points for the integration of the aliased spectrum
BAND_POINTS = 400


class SpectrumError(ValueError):
    pass


def checked(frequency, density, rate=RATE, band=BAND):
    """Frequency and power arrays of a one-sided noise density in V/rtHz, checked for the folding.

    The sweep must start at or below the band, run past half the sampling rate and have
    fallen off at its end.
    """
    try:
        frequency = np.asarray(frequency, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the spectrum is not numbers ({error})") from None
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise SpectrumError("frequency and density must be lists of one length, two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SpectrumError("the spectrum holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("the frequencies are not positive and increasing")
    if np.any(density < 0):
        raise SpectrumError("the spectrum holds a negative density")
    if frequency[0] > band[0] or frequency[-1] <= rate / 2:
        raise SpectrumError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover "
                            f"{band[0]:g} Hz to half the sampling rate")
    power = density ** 2
    whole = integral(frequency, power)
    tail = power[-1] * frequency[-1]
    if not whole > 0:
        raise SpectrumError("the spectrum is zero")
    if tail > TAIL_SHARE * whole:
        raise SpectrumError(f"the spectrum has not fallen off at {frequency[-1]:.3g} Hz: the tail past it "
                            f"may hold {100 * tail / whole:.1f} % of the variance")
    return frequency, power


def integral(frequency, power):
    """Integral of a power density taken as a power law between its points (exact for white and 1/f^n)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    low, high = power[:-1], power[1:]
    ratio = frequency[1:] / frequency[:-1]
    total = 0.0
    for start, end, scale, left in zip(low, high, ratio, frequency[:-1]):
        if start <= 0.0 or end <= 0.0:
            total += 0.5 * (start + end) * left * (scale - 1.0)
            continue
        slope = math.log(end / start) / math.log(scale)
        if abs(slope + 1.0) < 1e-9:
            total += start * left * math.log(scale)
        else:
            total += start * left * (scale ** (slope + 1.0) - 1.0) / (slope + 1.0)
    return total


def power_at(frequency, power, points):
    """The power density at points, interpolated in log-log terms; zero past the sweep's end.

    Below the sweep's start the first point's density is held.
    """
    points = np.asarray(points, dtype=float)
    floor = np.finfo(float).tiny
    found = np.exp(np.interp(np.log(np.maximum(points, floor)), np.log(frequency),
                             np.log(np.maximum(power, floor))))
    found[points > frequency[-1]] = 0.0
    return found


def aliased(frequency, power, points, rate=RATE):
    """One-sided density of the sampled sequence at points below rate / 2, in two parts.

    Returns the baseband part (the spectrum itself) and the folded part, the sum of the
    spectrum at k rate - f and k rate + f for every k >= 1 up to the sweep's end.
    """
    points = np.asarray(points, dtype=float)
    images = np.arange(1, int(frequency[-1] // rate) + 2) * rate
    folded = np.zeros(points.size)
    for index, point in enumerate(points):
        folded[index] = np.sum(power_at(frequency, power, images - point)) + \
            np.sum(power_at(frequency, power, images + point))
    return power_at(frequency, power, points), folded


def parts(frequency, density, rate=RATE, band=BAND):
    """Per-sample variance and in-band variance (baseband and folded) of one sampled network, in V^2."""
    frequency, power = checked(frequency, density, rate, band)
    points = np.geomspace(band[0], band[1], BAND_POINTS)
    baseband, folded = aliased(frequency, power, points, rate)
    return {"sample": integral(frequency, power), "baseband": integral(points, baseband),
            "folded": integral(points, folded)}


def sampled_density(frequency, density, count, rate=RATE, points=600):
    """The aliased one-sided power density on the FFT grid of count samples (V^2/Hz, DC at zero)."""
    frequency, power = checked(frequency, density, rate)
    grid = np.fft.rfftfreq(count, 1.0 / rate)
    coarse = np.geomspace(grid[1], rate / 2, points)
    baseband, folded = aliased(frequency, power, coarse, rate)
    total = baseband + folded
    result = np.zeros(grid.size)
    result[1:] = np.exp(np.interp(np.log(grid[1:]), np.log(coarse), np.log(np.maximum(total, np.finfo(float).tiny))))
    return result


def sequence(frequency, density, white, rate=RATE):
    """Samples, one a clock, with the network's aliased spectrum, shaped from unit white samples.

    Two networks shaped from the same white samples stay correlated where their spectra agree.
    """
    white = np.asarray(white, dtype=float)
    psd = sampled_density(frequency, density, white.size, rate)
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(psd * rate / 2), n=white.size)
