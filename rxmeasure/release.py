import numpy as np

from .error import MeasurementError
from .settling import settling_time


def _inside(time, instant, what):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(
            f"the {what} at {instant:g} s is not inside the record ({time[0]:g} to {time[-1]:g} s)")


def release_kick(time, values, release):
    """Largest deviation after release from the value at release."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _inside(time, release, "release")
    after = values[time > release]
    if len(after) == 0:
        raise MeasurementError("the record ends at the release, so there is nothing after it")
    return float(np.max(np.abs(after - np.interp(release, time, values))))


def acquisition_time(time, values, start, release, tolerance, hold):
    """Time from start to the last instant before release that lies outside the tolerance band.

    The band is centred on the value at release.  The signal has not settled
    if it leaves the band later than hold before release, or if it drifts by
    more than a quarter of the tolerance over that hold time, as a slow tail
    does: the result is then the whole interval from start to release, and the
    flag is False.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if hold < 0:
        raise MeasurementError("the hold time must not be negative")
    _inside(time, start, "start")
    _inside(time, release, "release")
    if not start < release:
        raise MeasurementError(f"the start {start:g} s must come before the release {release:g} s")
    settled = settling_time(time, values, start, release, tolerance)
    drift = abs(float(np.interp(release - hold, time, values)) - float(np.interp(release, time, values)))
    if release - (start + settled) < hold or drift > 0.25 * tolerance:
        return float(release - start), False
    return settled, True
