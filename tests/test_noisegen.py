import numpy as np
import pytest

from rxmeasure import MeasurementError
from rxmeasure.noisegen import noise_table, shaped_noise

FREQUENCY = np.logspace(4, 9, 101)
STEP = 0.125e-9
COUNT = 2 ** 17


def line_rms(samples):
    # rms of the straight lines between samples, as a pwl source plays them
    first, second = samples[:-1], samples[1:]
    return np.sqrt(np.mean((first ** 2 + first * second + second ** 2) / 3))


def band_power(samples, low, high):
    bins = np.fft.rfftfreq(len(samples), STEP)
    power = np.abs(np.fft.rfft(samples)) ** 2 * np.sinc(bins * STEP) ** 4
    inside = (bins >= low) & (bins < high)
    return power[inside].sum()


def test_flat_density_gives_its_rms():
    samples = shaped_noise(FREQUENCY, np.full_like(FREQUENCY, 3e-12), 1e4, 1e9, STEP, COUNT, 5)
    assert line_rms(samples) == pytest.approx(3e-12 * np.sqrt(1e9 - 1e4), rel=0.02)
    assert abs(samples.mean()) < 0.02 * samples.std()


def test_rising_density_keeps_its_shape():
    # density rising as f: power in a band grows as the cube of its frequencies
    density = 1e-12 * FREQUENCY / 1e8
    samples = shaped_noise(FREQUENCY, density, 1e4, 1e9, STEP, COUNT, 11)
    low = band_power(samples, 100e6, 200e6)
    high = band_power(samples, 800e6, 900e6)
    assert high / low == pytest.approx((900e6 ** 3 - 800e6 ** 3) / (200e6 ** 3 - 100e6 ** 3), rel=0.1)
    expected = 1e-12 / 1e8 * np.sqrt((1e9 ** 3 - 1e4 ** 3) / 3)
    assert line_rms(samples) == pytest.approx(expected, rel=0.02)


def test_nothing_outside_the_band():
    samples = shaped_noise(FREQUENCY, np.full_like(FREQUENCY, 3e-12), 1e6, 5e8, STEP, COUNT, 5)
    assert band_power(samples, 0, 0.99e6) == pytest.approx(0, abs=1e-12 * band_power(samples, 1e6, 5e8))
    assert band_power(samples, 5.01e8, 4e9) == pytest.approx(0, abs=1e-12 * band_power(samples, 1e6, 5e8))


def test_seed_fixes_the_samples():
    density = np.full_like(FREQUENCY, 3e-12)
    first = shaped_noise(FREQUENCY, density, 1e4, 1e9, STEP, 4096, 622)
    assert np.array_equal(first, shaped_noise(FREQUENCY, density, 1e4, 1e9, STEP, 4096, 622))
    assert not np.allclose(first, shaped_noise(FREQUENCY, density, 1e4, 1e9, STEP, 4096, 623))


def test_bad_input_fails():
    density = np.full_like(FREQUENCY, 3e-12)
    with pytest.raises(MeasurementError, match="negative"):
        shaped_noise(FREQUENCY, -density, 1e4, 1e9, STEP, COUNT, 1)
    with pytest.raises(MeasurementError, match="not inside"):
        shaped_noise(FREQUENCY, density, 1e3, 1e9, STEP, COUNT, 1)
    with pytest.raises(MeasurementError, match="does not resolve"):
        shaped_noise(FREQUENCY, density, 1e4, 1e9, 1e-9, COUNT, 1)
    broken = density.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        shaped_noise(FREQUENCY, broken, 1e4, 1e9, STEP, COUNT, 1)
    with pytest.raises(MeasurementError, match="too short"):
        shaped_noise(FREQUENCY, density, 1e4, 2e4, STEP, 64, 1)


def test_table_lines():
    assert noise_table(0.5e-9, [1e-7, -2e-7]) == "0 1e-07\n5e-10 -2e-07\n"
