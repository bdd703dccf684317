import numpy as np

from .error import MeasurementError
from .eye import best_latency, crossings, decide, eye_opening
from .prbs import PERIOD, prbs7


def recovery_time(time, values, release, start, period, bits, stimulus_start, stimulus_bits=None,
                  maximum_latency=PERIOD - 1, inverted=False, threshold=0.0, minimum_crossings=20):
    """Time from release to the last wrong decision, and whether the data recovered at all.

    The eye centre and the latency are taken from the window at the end of the
    record, then every bit from release to the end of that window is decided at
    the same phase.  Errors inside that window mean that the data has not
    recovered within the record: the time is then the whole record after
    release, and the flag is False.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= release < start:
        raise MeasurementError(
            f"the release at {release:g} s must lie in the record and before the window "
            f"at {start:g} s")
    not_recovered = (float(time[-1] - release), False)

    end = start + bits * period
    instants = crossings(time, values, threshold)
    if np.count_nonzero((instants >= start) & (instants <= end)) < minimum_crossings:
        decide(time, values, start, period, bits, 0.0, threshold)
        return not_recovered
    _, centre = eye_opening(time, values, start, period, bits, threshold, minimum_crossings)
    decisions = decide(time, values, start, period, bits, centre, threshold)
    first_sample = start + centre * period
    wrong, latency = best_latency(decisions, first_sample, stimulus_start, period,
                                  maximum_latency, inverted, stimulus_bits)
    if wrong:
        return not_recovered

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
    received = (np.interp(samples[keep], time, values) >= threshold).astype(np.uint8)
    wrong = np.flatnonzero(received != expected)
    if len(wrong) == 0:
        return 0.0, True
    return float(samples[keep][wrong[-1]] - release), True
