"""Seeded Gaussian noise current shaped from a .noise density, for ngspice's filesource."""

from pathlib import Path

import numpy as np

from honpixelreceiver.wrdata import read_table


class ShapedNoiseError(Exception):
    pass


# Density table

def check_density(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ShapedNoiseError("the density table needs one density for each frequency")
    if len(frequency) < 2:
        raise ShapedNoiseError("the density table needs at least two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ShapedNoiseError("the density table holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ShapedNoiseError("the density table's frequencies must be positive and rising")
    if np.any(density <= 0):
        row = int(np.argmax(density <= 0))
        raise ShapedNoiseError(f"the density at {frequency[row]:g} Hz is not positive")
    return frequency, density


def read_density(path, name="inoise_spectrum"):
    """Frequency (Hz) and density (A^2/Hz or V^2/Hz) from a wrdata table of a noise spectrum."""
    table = read_table(path, ["frequency", name], ShapedNoiseError, what="noise density",
                       strictly_rising=True)
    # ngspice writes the spectrum as a root density, A/sqrt(Hz)
    return check_density(table[:, 0], table[:, 1] ** 2)


def interpolate(frequency, density, at):
    # Straight lines on log-log axes, since the density spans decades
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def band_power(frequency, density, low, high, points=4000):
    """Integral of the density from low to high, in A^2."""
    frequency, density = check_density(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ShapedNoiseError(f"the band {low:g} to {high:g} Hz is not inside the table")
    grid = np.geomspace(low, high, points)
    values = interpolate(frequency, density, grid)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


# Series

def shaped_series(frequency, density, step, count, seed, high=None, linear_hold=False):
    """count samples, step seconds apart, with the table's one-sided density up to high.

    With linear_hold the series is boosted by 1/sinc^2 so that the straight lines a PWL
    draws between the samples, rather than the samples themselves, carry the density.
    """
    frequency, density = check_density(frequency, density)
    if count < 16 or step <= 0:
        raise ShapedNoiseError("the series needs at least 16 samples and a positive step")
    high = frequency[-1] if high is None else high
    nyquist = 0.5 / step
    if high > frequency[-1]:
        raise ShapedNoiseError(f"the band ends at {high:g} Hz, beyond the table's {frequency[-1]:g} Hz")
    if high > nyquist:
        raise ShapedNoiseError(f"the band ends at {high:g} Hz, beyond the step's Nyquist "
                               f"frequency {nyquist:g} Hz")

    bins = np.fft.rfftfreq(count, step)
    lowest = bins[1]
    if lowest < frequency[0]:
        raise ShapedNoiseError(f"the table starts at {frequency[0]:g} Hz, above the series' "
                               f"lowest frequency {lowest:g} Hz")

    # white noise of unit variance, then each bin scaled to its density
    white = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    gain = np.zeros(len(bins))
    inside = (bins > 0) & (bins <= high)
    gain[inside] = np.sqrt(interpolate(frequency, density, bins[inside]) / (2 * step))
    if linear_hold:
        gain[inside] /= np.sinc(bins[inside] * step) ** 2
    return np.fft.irfft(white * gain, count)


def periodogram(series, step):
    """One-sided periodogram (A^2/Hz) of a series, without its DC bin."""
    series = np.asarray(series, dtype=float)
    spectrum = np.fft.rfft(series)
    density = 2 * step / len(series) * np.abs(spectrum) ** 2
    if len(series) % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(len(series), step)[1:], density[1:]


# ngspice source

def write_filesource(path, series, step, scale=1e9):
    """A filesource table of time and current, in units of 1/scale A."""
    path = Path(path)
    lines = ["# time (s) and noise current at pd, in units of %g A" % (1 / scale)]
    for index, value in enumerate(series):
        lines.append(f"{index * step:.10g} {value * scale:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def fade_in(series, samples):
    """The series with a raised-cosine start, so that the operating point sees no noise."""
    series = np.array(series, dtype=float)
    samples = min(samples, len(series))
    series[:samples] *= 0.5 - 0.5 * np.cos(np.pi * np.arange(samples) / samples)
    return series
