import numpy as np

from .error import MeasurementError


def _midpoint_crossings(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = values.min(), values.max()
    if not high > low:
        raise MeasurementError("the signal never changes, so it has no 50% crossing")
    level = 0.5 * (low + high)
    below = values < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])

    def instant(index):
        share = (level - values[index]) / (values[index + 1] - values[index])
        return float(time[index] + share * (time[index + 1] - time[index]))

    return [instant(index) for index in rising], [instant(index) for index in falling]


def rising_midpoint(time, values):
    """First rising crossing of the level halfway between the minimum and maximum."""
    rising, _ = _midpoint_crossings(time, values)
    if not rising:
        raise MeasurementError("the start signal never rises through its 50% level")
    return rising[0]


def falling_midpoint(time, values):
    """The one falling crossing of the level halfway between the minimum and maximum."""
    _, falling = _midpoint_crossings(time, values)
    if len(falling) != 1:
        raise MeasurementError(
            f"the signal falls through its 50% level {len(falling)} times, once is expected")
    return falling[0]


def settling_time(time, values, start, final, tolerance):
    """Time from start to the last instant the signal lies more than tolerance from its value at final."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if tolerance <= 0:
        raise MeasurementError("the tolerance must be positive")
    if not time[0] <= start < final <= time[-1]:
        raise MeasurementError(
            f"start {start:g} s and final {final:g} s must lie in order within the record "
            f"({time[0]:g} to {time[-1]:g} s)")

    final_value = float(np.interp(final, time, values))
    inside = (time > start) & (time < final)
    span = np.concatenate(([start], time[inside], [final]))
    error = np.concatenate(([np.interp(start, time, values)], values[inside], [final_value]))
    error = error - final_value

    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        raise MeasurementError(
            f"the signal never leaves the {tolerance:g} band around its final value after the start")
    last = outside[-1]
    edge = np.copysign(tolerance, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    settled = span[last] + share * (span[last + 1] - span[last])
    return float(settled - start)
