import numpy as np

from .error import MeasurementError
from .noise import checked_density


def shaped_noise(frequency, density, f_low, f_high, step, count, seed):
    """Gaussian samples every `step` seconds whose spectrum follows `density` (unit/sqrt(Hz), one-sided).

    The spectrum is cut to f_low..f_high. The samples are meant for a PWL
    source, whose straight lines between samples weigh the spectrum by
    sinc^4(f step), so that weight is divided out here.
    """
    frequency, density = checked_density(frequency, density, f_low, f_high)
    if not 0 < step or f_high >= 0.5 / step:
        raise MeasurementError(f"a step of {step:g} s does not resolve {f_high:g} Hz")
    if count < 16:
        raise MeasurementError("at least 16 samples are needed")

    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= f_low) & (bins <= f_high)
    if np.count_nonzero(inside) < 4:
        raise MeasurementError("the record is too short to hold the band")
    positive = np.maximum(density, 1e-300)
    wanted = np.zeros_like(bins)
    wanted[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(positive)))
    wanted[inside] /= np.sinc(bins[inside] * step) ** 2

    # unit white samples have a one-sided density of sqrt(2 step)
    white = np.random.default_rng(seed).standard_normal(count)
    spectrum = np.fft.rfft(white) * wanted / np.sqrt(2 * step)
    return np.fft.irfft(spectrum, count)


def noise_table(step, samples):
    """Time and value a line, as ngspice's filesource reads them."""
    return "".join(f"{index * step:.12g} {value:.6g}\n" for index, value in enumerate(samples))
