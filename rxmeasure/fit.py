"""Fits of a block's measured response to the model's forms.

The fits match the magnitude, which is what sets a bandwidth. The gain is
the magnitude at the low end of the band, and the poles are fitted to the
response relative to it, so an error in the shape does not shift the passband.
"""

import numpy as np

from .error import MeasurementError
from .loopgain import unity_crossings

# worst magnitude error over the band that a fit may leave
MAXIMUM_ERROR_DB = 1.0


def _band(frequency, response, f_low, f_high):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    magnitude = np.abs(response)
    if frequency.shape != magnitude.shape or frequency.ndim != 1:
        raise MeasurementError("frequency and response differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("the response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not strictly increasing")
    if not 0 < f_low < f_high:
        raise MeasurementError(f"the band {f_low:g} to {f_high:g} Hz is empty")
    slack = 1e-9
    if frequency[0] > f_low * (1 + slack) or frequency[-1] < f_high * (1 - slack):
        raise MeasurementError(
            f"the band {f_low:g} to {f_high:g} Hz is not inside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    keep = (frequency >= f_low * (1 - slack)) & (frequency <= f_high * (1 + slack))
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"the band {f_low:g} to {f_high:g} Hz holds fewer than 8 points")
    if np.any(magnitude[keep] <= 0):
        raise MeasurementError("the response is zero inside the band")
    # the forms have a positive gain, so an inverting block must not pass by its magnitude
    if np.real(response[keep][0]) <= 0:
        raise MeasurementError("the response is inverted at the low end of the band")
    return frequency[keep], magnitude[keep]


def _check_error(name, fitted, magnitude):
    error = float(np.max(np.abs(20 * np.log10(fitted / magnitude))))
    if error > MAXIMUM_ERROR_DB:
        raise MeasurementError(
            f"the {name} form misses the response by {error:.2f} dB in the band "
            f"(at most {MAXIMUM_ERROR_DB:g} dB)")
    return error


def one_pole(frequency, response, f_low, f_high):
    """Gain, pole (Hz) and worst error (dB) of K / (1 + s / p) fitted to |response|."""
    frequency, magnitude = _band(frequency, response, f_low, f_high)
    gain = magnitude[0]
    # 1 + (f / p)^2 = (K / |H|)^2, weighted for relative error
    excess = (gain / magnitude) ** 2
    scaled = (frequency / f_high) ** 2
    weight = 1.0 / excess
    slope = np.sum(weight ** 2 * scaled * (excess - 1)) / np.sum(weight ** 2 * scaled ** 2)
    if not slope > 0:
        raise MeasurementError("the response has no falling pole in the band")
    pole = f_high / np.sqrt(slope)
    fitted = gain / np.sqrt(1 + (frequency / pole) ** 2)
    return float(gain), float(pole), _check_error("one-pole", fitted, magnitude)


def _second_order(frequency, corner, ratio):
    # log magnitude of 1 / (1 + a1 s + a2 s^2) with a1 = 1 / (2 pi corner) and a2 = ratio a1^2
    x = frequency / corner
    return -0.5 * np.log((1 - ratio * x ** 2) ** 2 + x ** 2)


def two_pole(frequency, response, f_low, f_high):
    """Gain, natural frequency (Hz), damping and worst error (dB) of K / (1 + 2 z s / w0 + (s / w0)^2).

    The search runs over the first-order corner, 1 / (2 pi a1), and the ratio
    a2 / a1^2 = 1 / (4 z^2), on a grid refined four times around its best
    point. A ratio at the grid's floor (z = 50) leaves the second pole far
    beyond the band, which is accepted. A best point on any other edge means
    that the response has no such shape in the band.
    """
    frequency, magnitude = _band(frequency, response, f_low, f_high)
    gain = magnitude[0]
    target = np.log(magnitude / gain)

    def search(corners, ratios):
        shape = _second_order(frequency[None, None, :], corners[:, None, None], ratios[None, :, None])
        cost = np.sum((shape - target) ** 2, axis=2)
        return np.unravel_index(np.argmin(cost), cost.shape)

    corners = np.geomspace(f_low, 100 * f_high, 241)
    ratios = np.geomspace(1e-4, 25, 241)
    row, column = search(corners, ratios)
    if row in (0, len(corners) - 1) or column == len(ratios) - 1:
        raise MeasurementError("the response has no two-pole shape in the band")
    for _ in range(4):
        corners = np.geomspace(corners[max(row - 2, 0)], corners[min(row + 2, len(corners) - 1)], 41)
        ratios = np.geomspace(ratios[max(column - 2, 0)], ratios[min(column + 2, len(ratios) - 1)], 41)
        row, column = search(corners, ratios)
    corner, ratio = corners[row], ratios[column]
    fitted = gain * np.exp(_second_order(frequency, corner, ratio))
    error = _check_error("two-pole", fitted, magnitude)
    return float(gain), float(corner / np.sqrt(ratio)), float(0.5 / np.sqrt(ratio)), error


def loop_crossing(frequency, open_response, closed_response, f_low, f_high):
    """Unity-gain frequency of a loop that divides open_response into closed_response.

    closed = open / (1 + T), so T = open / closed - 1. The first frequency in
    the band where |T| falls through 1 is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    open_response = np.asarray(open_response, dtype=complex)
    closed_response = np.asarray(closed_response, dtype=complex)
    if not frequency.shape == open_response.shape == closed_response.shape:
        raise MeasurementError("frequency and responses differ in length")
    if not (np.all(np.isfinite(open_response)) and np.all(np.isfinite(closed_response))):
        raise MeasurementError("a response holds a value that is not finite")
    keep = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(keep) < 8:
        raise MeasurementError(f"the band {f_low:g} to {f_high:g} Hz holds fewer than 8 points")
    if np.any(closed_response[keep] == 0):
        raise MeasurementError("the closed-loop response is zero inside the band")
    loop = open_response[keep] / closed_response[keep] - 1
    return unity_crossings(frequency[keep], loop)[0][0]


def limiting_swing(level_in, level_out, flatness=0.05):
    """Peak-to-peak output of a limiting transfer, from its two flat ends.

    The points come in the order of the sweep. Only the stretch around the
    rising zero crossing nearest zero input counts, out to where the input
    stops rising, because a driver swept beyond its range folds back. At both
    ends of that stretch the slope must have fallen below flatness times its
    steepest slope.
    """
    level_in = np.asarray(level_in, dtype=float)
    level_out = np.asarray(level_out, dtype=float)
    if level_in.shape != level_out.shape or level_in.ndim != 1 or len(level_in) < 8:
        raise MeasurementError("a limiting transfer needs at least 8 points of input and output")
    if not (np.all(np.isfinite(level_in)) and np.all(np.isfinite(level_out))):
        raise MeasurementError("the transfer holds a value that is not finite")

    rising = np.flatnonzero((level_out[:-1] < 0) & (level_out[1:] >= 0)
                            & (level_in[1:] > level_in[:-1]))
    if len(rising) == 0:
        raise MeasurementError("the output does not rise through zero over the sweep")
    centre = rising[np.argmin(np.abs(level_in[rising]))]
    first, last = centre, centre + 1
    while first > 0 and level_in[first - 1] < level_in[first]:
        first -= 1
    while last < len(level_in) - 1 and level_in[last + 1] > level_in[last]:
        last += 1
    if last - first < 7:
        raise MeasurementError("fewer than 8 points of the sweep rise through the crossing")
    level_in, level_out = level_in[first:last + 1], level_out[first:last + 1]

    slope = np.diff(level_out) / np.diff(level_in)
    steepest = slope.max()
    if np.any(slope < -flatness * steepest):
        raise MeasurementError("the output falls where it should rise")
    for end, name in ((slope[:2], "low"), (slope[-2:], "high")):
        if np.any(end > flatness * steepest):
            raise MeasurementError(f"the {name} end of the sweep does not reach limiting")
    return float(level_out[-1] - level_out[0])
