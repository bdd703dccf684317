import numpy as np

from .error import MeasurementError
from .eye import best_latency, crossings, decide, eye_opening
from .prbs import PERIOD, prbs7


def recovery_time(time, values, release, start, period, bits, stimulus_start, stimulus_bits=None,
                  maximum_latency=PERIOD - 1, inverted=False, threshold=0.0, minimum_crossings=20):
    """Time from release to the last wrong decision, whether the data recovered at all, and the margin.

    The eye centre and the latency are taken from the window at the end of the
    record, then every bit from release to the end of that window is decided at
    the same phase.  Errors inside that window mean that the data has not
    recovered within the record: the time is then the whole record after
    release, and the flag is False.  The margin is the least distance of those
    samples from the threshold on the side of the sent bit, negative where a
    decision is wrong, or None when the window has too few crossings to place
    the decisions.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= release < start:
        raise MeasurementError(
            f"the release at {release:g} s must lie in the record and before the window "
            f"at {start:g} s")
    record = float(time[-1] - release)

    end = start + bits * period
    instants = crossings(time, values, threshold)
    if np.count_nonzero((instants >= start) & (instants <= end)) < minimum_crossings:
        # still fails on a window that runs past the record
        decide(time, values, start, period, bits, 0.0, threshold)
        return record, False, None
    _, centre = eye_opening(time, values, start, period, bits, threshold, minimum_crossings)
    decisions = decide(time, values, start, period, bits, centre, threshold)
    first_sample = start + centre * period
    window_errors, latency = best_latency(decisions, first_sample, stimulus_start, period,
                                         maximum_latency, inverted, stimulus_bits)

    # every bit from release on, at the window's phase and latency
    back = int(np.ceil((first_sample - release) / period))
    samples = first_sample + np.arange(-back, bits) * period
    offset = int(np.floor((first_sample - stimulus_start) / period)) - latency
    sent = offset + np.arange(-back, bits)
    reach = offset + bits if stimulus_bits is None else stimulus_bits
    keep = (samples >= release) & (sent >= 0) & (sent < reach)
    expected = prbs7(reach)[sent[keep]]
    if inverted:
        expected = 1 - expected
    levels = np.interp(samples[keep], time, values) - threshold
    margin = float(np.min(np.where(expected == 1, levels, -levels)))
    if window_errors:
        return record, False, margin
    wrong = np.flatnonzero((levels >= 0).astype(np.uint8) != expected)
    if len(wrong) == 0:
        return 0.0, True, margin
    return float(samples[keep][wrong[-1]] - release), True, margin
