import numpy as np

from .error import MeasurementError


def shaped_noise(frequency, density, f_low, f_high, step, count, seed):
    """Gaussian samples every `step` seconds whose spectrum follows `density` (unit/sqrt(Hz), one-sided).

    The spectrum is cut to f_low..f_high. The samples are meant for a PWL
    source, whose straight lines between samples weigh the spectrum by
    sinc^4(f step), so that weight is divided out here.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("a noise density needs at least two points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the noise density holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequency must be positive and strictly increasing")
    if np.any(density < 0):
        raise MeasurementError("the noise density has negative values")
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise MeasurementError(
            f"the band {f_low:g} to {f_high:g} Hz is not inside the density "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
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
