"""Tests of the shaped noise series against known densities."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from honpixelreceiver import shaped_noise  # noqa: E402
from honpixelreceiver.shaped_noise import ShapedNoiseError  # noqa: E402

STEP = 2e-9
COUNT = 2 ** 20
FREQUENCY = np.geomspace(100, 200e6, 127)

# Each band holds at least 4,000 periodogram bins, so its mean scatters by under 1.6%.
BANDS = [(1e6, 3e6), (3e6, 10e6), (10e6, 30e6), (30e6, 100e6), (100e6, 200e6)]
TOLERANCE = 0.06


def band_ratios(series, density, step=STEP, bands=BANDS):
    bins, measured = shaped_noise.periodogram(series, step)
    expected = shaped_noise.interpolate(FREQUENCY, density, bins)
    ratios = []
    for low, high in bands:
        inside = (bins >= low) & (bins < high)
        ratios.append(measured[inside].mean() / expected[inside].mean())
    return np.array(ratios)


def test_flat_density():
    density = np.full(len(FREQUENCY), 4e-24)
    series = shaped_noise.shaped_series(FREQUENCY, density, STEP, COUNT, seed=11)
    assert np.all(np.abs(band_ratios(series, density) - 1) < TOLERANCE)

    # total variance is the density times the band, 4e-24 * 200 MHz
    assert np.var(series) == pytest.approx(4e-24 * 200e6, rel=0.02)


def test_rising_density():
    density = 1e-26 * (FREQUENCY / 1e6) ** 2
    series = shaped_noise.shaped_series(FREQUENCY, density, STEP, COUNT, seed=12)
    assert np.all(np.abs(band_ratios(series, density) - 1) < TOLERANCE)

    # nearly all the power is near the top, so a white series of equal power would fail here
    expected = shaped_noise.band_power(FREQUENCY, density, 100, 200e6)
    assert np.var(series) == pytest.approx(expected, rel=0.02)
    white = np.random.default_rng(1).standard_normal(COUNT) * np.sqrt(expected)
    assert band_ratios(white, density, bands=[(1e6, 3e6)])[0] > 100


def test_band_edge():
    density = np.full(len(FREQUENCY), 4e-24)
    series = shaped_noise.shaped_series(FREQUENCY, density, STEP, COUNT, seed=13, high=50e6)
    inside, outside = band_ratios(series, density, bands=[(10e6, 50e6), (51e6, 200e6)])
    assert abs(inside - 1) < TOLERANCE
    assert outside < 1e-20


def test_linear_hold_boost():
    density = np.full(len(FREQUENCY), 4e-24)
    series = shaped_noise.shaped_series(FREQUENCY, density, STEP, COUNT, seed=14, linear_hold=True)
    # sinc^4 at 150 MHz and 2 ns is 0.144
    boost = band_ratios(series, density, bands=[(145e6, 155e6)])[0]
    assert boost == pytest.approx(1 / np.sinc(150e6 * STEP) ** 4, rel=0.08)


def test_same_seed_same_series():
    density = 1e-26 * (FREQUENCY / 1e6) ** 2
    first = shaped_noise.shaped_series(FREQUENCY, density, STEP, 4096, seed=7)
    again = shaped_noise.shaped_series(FREQUENCY, density, STEP, 4096, seed=7)
    other = shaped_noise.shaped_series(FREQUENCY, density, STEP, 4096, seed=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_band_power_of_known_densities():
    flat = np.full(len(FREQUENCY), 3e-24)
    assert shaped_noise.band_power(FREQUENCY, flat, 1e6, 5e6) == pytest.approx(3e-24 * 4e6, rel=1e-3)
    rising = 1e-26 * (FREQUENCY / 1e6) ** 2
    assert shaped_noise.band_power(FREQUENCY, rising, 1e6, 4e6) == pytest.approx(
        1e-26 * (4 ** 3 - 1) / 3 * 1e6, rel=1e-3)


# Tables

def write_table(path, rows):
    lines = [" frequency  inoise_spectrum"] + [f" {f:.8e}  {value:.8e}" for f, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_density_squares_the_root_density(tmp_path):
    path = write_table(tmp_path / "density.txt", [(1e3, 2e-12), (1e6, 3e-12)])
    frequency, density = shaped_noise.read_density(path)
    assert np.allclose(frequency, [1e3, 1e6])
    assert np.allclose(density, [4e-24, 9e-24])


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" frequency onoise_spectrum\n 1e3 1e-12\n 1e6 1e-12\n", "expected the header"),
    (" frequency inoise_spectrum\n 1e3 1e-12\n", "fewer than two data rows"),
    (" frequency inoise_spectrum\n 1e3 1e-12\n 1e3 1e-12\n", "does not rise"),
    (" frequency inoise_spectrum\n 1e3 1e-12\n 1e6 abc\n", "not a number"),
    (" frequency inoise_spectrum\n 1e3 1e-12\n 1e6 0\n", "not positive"),
    (" frequency inoise_spectrum\n 0 1e-12\n 1e6 1e-12\n", "positive and rising"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "density.txt"
    path.write_text(text)
    with pytest.raises(ShapedNoiseError, match=message):
        shaped_noise.read_density(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ShapedNoiseError, match="no such file"):
        shaped_noise.read_density(tmp_path / "density.txt")


def test_empty_arrays_fail():
    with pytest.raises(ShapedNoiseError, match="at least two"):
        shaped_noise.shaped_series([], [], STEP, COUNT, seed=1)


@pytest.mark.parametrize("arguments, message", [
    (dict(high=300e6), "beyond the table"),
    (dict(step=5e-9), "Nyquist"),
    (dict(count=8), "at least 16"),
])
def test_band_outside_the_table_fails(arguments, message):
    settings = dict(step=STEP, count=COUNT, seed=1)
    settings.update(arguments)
    with pytest.raises(ShapedNoiseError, match=message):
        shaped_noise.shaped_series(FREQUENCY, np.full(len(FREQUENCY), 1e-24), **settings)


def test_table_starting_above_the_lowest_bin_fails():
    frequency = np.geomspace(1e5, 200e6, 50)
    with pytest.raises(ShapedNoiseError, match="above the series' lowest frequency"):
        shaped_noise.shaped_series(frequency, np.full(50, 1e-24), STEP, COUNT, seed=1)


def test_filesource_table(tmp_path):
    path = shaped_noise.write_filesource(tmp_path / "noise.txt", np.array([0.0, 2e-9, -1.5e-9]), 2e-9)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("#")
    assert [line.split() for line in lines[1:]] == [["0", "0"], ["2e-09", "2"], ["4e-09", "-1.5"]]
