"""Second operating point of a shunt-feedback input, from an open-loop sweep.

The bench forces the input to a voltage v and records the current I(v) that the
source drives into it.  The closed loop at a DC input current I settles where
I(v) = I.  Where I(v) falls after a local maximum, every current between that
maximum and the following minimum has three solutions, and the upper one is
stable, so the least such minimum is the smallest input that can hold the loop
on its second branch.
"""

import numpy as np

from .error import MeasurementError


def second_branch(voltage, current, tolerance=0.0):
    """Least current at which I(v) has a second solution, the voltage where it lies, and whether I(v) folds.

    A fall counts only where I(v) lies more than tolerance below its largest value so far, which keeps
    solver noise from reading as a fold.  Where I(v) never falls that far, the figure is the current at
    the end of the sweep and the third value is False.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise MeasurementError("the sweep and the current must be two vectors of one length")
    if len(voltage) < 3:
        raise MeasurementError("a sweep needs at least three points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("the sweep holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise MeasurementError("the swept voltage is not strictly increasing")
    if tolerance < 0:
        raise MeasurementError("the tolerance must not be negative")

    fall = np.maximum.accumulate(current) - current
    folded = np.flatnonzero(fall > tolerance)
    if not len(folded):
        return float(current[-1]), float(voltage[-1]), False
    least = folded[np.argmin(current[folded])]
    return float(current[least]), float(voltage[least]), True
