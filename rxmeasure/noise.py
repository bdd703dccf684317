import numpy as np

from .error import MeasurementError


def _power_law_area(f_low, f_high, p_low, p_high):
    # exact for a density squared that is a power of f between the points
    if p_low <= 0 or p_high <= 0:
        return 0.5 * (p_low + p_high) * (f_high - f_low)
    ratio = f_high / f_low
    exponent = np.log(p_high / p_low) / np.log(ratio)
    if abs(exponent + 1) < 1e-9:
        return p_low * f_low * np.log(ratio)
    return p_low * f_low * (ratio ** (exponent + 1) - 1) / (exponent + 1)


def _log_interpolate(frequency, values, at):
    if np.any(values <= 0):
        return float(np.interp(at, frequency, values))
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(values))))


def checked_density(frequency, density, f_low, f_high):
    """Frequency and density as arrays, refused unless they are a sweep that holds the band f_low..f_high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("a noise spectrum needs at least two points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the noise density holds a value that is not finite")
    if frequency[0] <= 0:
        raise MeasurementError("the sweep must start above 0 Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the sweep's frequency must be strictly increasing")
    if np.any(density < 0):
        raise MeasurementError("the noise density has negative values")
    if not frequency[0] <= f_low < f_high <= frequency[-1]:
        raise MeasurementError(
            f"the band {f_low:g} to {f_high:g} Hz is not inside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return frequency, density


def integrated_noise(frequency, density, f_low, f_high):
    """rms of a noise density (unit/sqrt(Hz)) integrated from f_low to f_high."""
    frequency, density = checked_density(frequency, density, f_low, f_high)

    power = density ** 2
    inside = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate(([f_low], frequency[inside], [f_high]))
    values = np.concatenate(([_log_interpolate(frequency, power, f_low)],
                             power[inside],
                             [_log_interpolate(frequency, power, f_high)]))
    area = sum(_power_law_area(points[k], points[k + 1], values[k], values[k + 1])
               for k in range(len(points) - 1))
    if not area > 0:
        raise MeasurementError("the noise density is zero over the band")
    return float(np.sqrt(area))


def gain_at(frequency, response, at):
    """|response| at one frequency, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(
            f"{at:g} Hz is not inside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    gain = _log_interpolate(frequency, magnitude, at)
    if not gain > 0:
        raise MeasurementError(f"the transimpedance is zero at {at:g} Hz")
    return gain
