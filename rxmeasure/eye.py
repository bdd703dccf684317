import numpy as np

from .error import MeasurementError
from .prbs import PERIOD, prbs7


def _window(time, start, period, bits):
    end = start + bits * period
    if bits < 1 or period <= 0:
        raise MeasurementError("the window needs a positive bit period and at least one bit")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"the window {start:g} to {end:g} s is not inside the record "
            f"({time[0]:g} to {time[-1]:g} s)")
    return end


def crossings(time, values, threshold=0.0):
    """Interpolated instants where the waveform passes the threshold, either way."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(values, dtype=float) - threshold
    high = level >= 0
    index = np.flatnonzero(high[:-1] != high[1:])
    share = -level[index] / (level[index + 1] - level[index])
    return time[index] + share * (time[index + 1] - time[index])


def eye_opening(time, values, start, period, bits, threshold=0.0, minimum_crossings=20):
    """Largest crossing-free share of the UI, and the phase of its centre in UI."""
    time = np.asarray(time, dtype=float)
    end = _window(time, start, period, bits)
    instants = crossings(time, values, threshold)
    instants = instants[(instants >= start) & (instants <= end)]
    if len(instants) < minimum_crossings:
        raise MeasurementError(
            f"{len(instants)} threshold crossings in the window, at least "
            f"{minimum_crossings} are needed")

    phase = np.sort(np.mod((instants - start) / period, 1.0))
    gaps = np.append(np.diff(phase), phase[0] + 1.0 - phase[-1])
    widest = int(np.argmax(gaps))
    opening = float(gaps[widest])
    centre = float(np.mod(phase[widest] + 0.5 * opening, 1.0))
    return opening, centre


def decide(time, values, start, period, bits, centre, threshold=0.0):
    """One decision a bit, taken at the eye centre."""
    time = np.asarray(time, dtype=float)
    _window(time, start, period, bits)
    instants = start + (np.arange(bits) + centre) * period
    return (np.interp(instants, time, values) >= threshold).astype(np.uint8)


def best_latency(decisions, first_sample, stimulus_start, period,
                 maximum_latency=PERIOD - 1, inverted=False, stimulus_bits=None):
    """Fewest wrong bits over every latency from 0 to maximum_latency bits, and that latency.

    Sample k at first_sample + k * period is compared with stimulus bit
    floor((first_sample - stimulus_start) / period) + k - latency.
    """
    decisions = np.asarray(decisions, dtype=np.uint8)
    if not 0 <= maximum_latency < PERIOD:
        raise MeasurementError(f"the latency search must stay within one period ({PERIOD} bits)")
    first = int(np.floor((first_sample - stimulus_start) / period))
    last = first + len(decisions) - 1
    reach = last + 1 if stimulus_bits is None else stimulus_bits
    expected = prbs7(max(reach, 0))
    if inverted:
        expected = 1 - expected

    best = None
    for latency in range(maximum_latency + 1):
        if first - latency < 0 or last - latency >= reach:
            continue
        wrong = int(np.count_nonzero(decisions != expected[first - latency:last - latency + 1]))
        if best is None or wrong < best[0]:
            best = (wrong, latency)
    if best is None:
        raise MeasurementError(
            "no latency up to the limit puts the sampled window inside the stimulus bits")
    return best


def bit_errors(decisions, first_sample, stimulus_start, period,
               maximum_latency=PERIOD - 1, inverted=False, stimulus_bits=None):
    """Fewest wrong bits over every latency from 0 to maximum_latency bits."""
    return best_latency(decisions, first_sample, stimulus_start, period, maximum_latency,
                        inverted, stimulus_bits)[0]
