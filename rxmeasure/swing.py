import numpy as np

from .error import MeasurementError
from .eye import decide


def settled_levels(time, values, start, period, bits, centre, threshold=0.0):
    """Mean level at the centres of the bits that end a run of three or more, ones and zeros apart.

    The last bit of the window is left out, because its run may go on.
    """
    decisions = decide(time, values, start, period, bits, centre, threshold)
    samples = np.interp(start + (np.arange(bits) + centre) * period, time, values)
    index = np.arange(2, bits - 1)
    ends = ((decisions[index] == decisions[index - 1])
            & (decisions[index] == decisions[index - 2])
            & (decisions[index + 1] != decisions[index]))
    ones = samples[index[ends & (decisions[index] == 1)]]
    zeros = samples[index[ends & (decisions[index] == 0)]]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError(
            f"the window holds {len(ones)} runs of three or more ones and {len(zeros)} of zeros, "
            "at least one of each is needed")
    return float(np.mean(ones)), float(np.mean(zeros))


def _either_side(high, low, record=""):
    if not (high > 0 and low < 0):
        raise MeasurementError(
            f"the settled levels {high:g} and {low:g}{record} do not lie on either side of zero")


def limiting_ratio(time, nominal, ten, start, period, bits, nominal_centre, ten_centre, threshold=0.0):
    """Smaller of the high and low ratios of the nominal settled level to the ten-times one, and both swings.

    Each record is sampled at its own eye centre, and each swing is the smaller
    of its record's settled magnitudes.
    """
    time = np.asarray(time, dtype=float)
    high, low = settled_levels(time, nominal, start, period, bits, nominal_centre, threshold)
    _either_side(high, low, " of the nominal record")
    high_ten, low_ten = settled_levels(time, ten, start, period, bits, ten_centre, threshold)
    if high_ten == 0 or low_ten == 0:
        raise MeasurementError(
            f"a settled level of the ten-times record is zero ({high_ten:g} and {low_ten:g}), "
            "so the ratio has no value")
    _either_side(high_ten, low_ten, " of the ten-times record")

    ratio = min(high / high_ten, low / low_ten)
    return ratio, min(high, -low), min(high_ten, -low_ten)


def swing_and_overshoot(time, values, start, period, bits, centre, threshold=0.0):
    """Smaller of the settled high and low magnitudes, and the largest overshoot in percent.

    The overshoot of each polarity is its extreme in the window beyond its own
    settled level, over that level.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    high, low = settled_levels(time, values, start, period, bits, centre, threshold)
    _either_side(high, low)

    end = start + bits * period
    window = (time >= start) & (time <= end)
    peak = float(np.max(values[window]))
    trough = float(np.min(values[window]))
    overshoot = max((peak - high) / high, (low - trough) / -low)
    return min(high, -low), 100.0 * overshoot


def common_mode_range(time, positive, negative, start):
    """Least and greatest of (positive + negative) / 2 from start to the end of the record."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasurementError(
            f"the start {start:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")
    common = 0.5 * (np.asarray(positive, dtype=float) + np.asarray(negative, dtype=float))
    after = np.append(common[time > start], np.interp(start, time, common))
    return float(np.min(after)), float(np.max(after))
