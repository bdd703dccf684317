import numpy as np
import pytest

from rxmeasure import MeasurementError, prbs7, recovery_time

PERIOD = 1 / 622.08e6
SWING = 0.2
STIMULUS_START = 50e-9
BITS = 600
LATENCY = 3.4
RELEASE = STIMULUS_START + 100.3 * PERIOD
WINDOW_BITS = 200
WINDOW_START = STIMULUS_START + (BITS - WINDOW_BITS - 10) * PERIOD


def waveform(flipped=(), stuck_from=None, preamble=None, scaled=None, samples_per_bit=50):
    """PRBS7 at +-SWING, LATENCY bits late, with edges of 0.2 UI centred on the bit boundaries."""
    bits = prbs7(BITS)
    bits[list(flipped)] ^= 1
    time = np.arange(0, STIMULUS_START + (BITS + 8) * PERIOD, PERIOD / samples_per_bit)
    position = (time - STIMULUS_START) / PERIOD - LATENCY
    values = np.full_like(time, SWING if bits[0] else -SWING)
    for index in np.flatnonzero(np.diff(bits)) + 1:
        step = np.clip((position - index) / 0.2 + 0.5, 0, 1) * 2 * SWING
        values = values + (step if bits[index] else -step)
    for bit, factor in (scaled or {}).items():
        values = np.where((position > bit + 0.2) & (position < bit + 0.8), values * factor, values)
    if preamble is not None:
        values = np.where(position < 0, preamble, values)
    if stuck_from is not None:
        values = np.where(position > stuck_from, -SWING, values)
    return time, values


def recover(time, values, **options):
    return recovery_time(time, values, RELEASE, WINDOW_START, PERIOD, WINDOW_BITS, STIMULUS_START,
                         BITS, **options)


def decision_instant(bit):
    return STIMULUS_START + (LATENCY + bit + 0.5) * PERIOD


@pytest.mark.parametrize("flipped, last", [([40, 150, 230], 230), ([40, 230, 301], 301)])
def test_last_error_after_release(flipped, last):
    time, values = waveform(flipped)
    recovery, recovered, margin = recover(time, values)
    assert recovered
    assert recovery == pytest.approx(decision_instant(last) - RELEASE, abs=0.01 * PERIOD)
    assert margin == pytest.approx(-SWING)


def test_errors_before_release_do_not_count():
    time, values = waveform([40, 90])
    assert recover(time, values) == (0.0, True, pytest.approx(SWING))


@pytest.mark.parametrize("scaled, margin", [({150: 0.25, 230: 0.4}, 0.05), ({150: 0.5, 230: 0.1}, 0.02)])
def test_margin_is_the_closest_decision_after_release(scaled, margin):
    # bits 150 and 230 are a 0 and a 1, both after release; bit 40 before release is ignored
    bits = prbs7(BITS)
    assert (bits[150], bits[230]) == (0, 1)
    scaled = {40: 0.01, **scaled}
    time, values = waveform(scaled=scaled)
    assert recover(time, values) == (0.0, True, pytest.approx(margin, abs=1e-9))


def test_errors_in_the_window_mean_no_recovery():
    time, values = waveform([150, 520])
    assert recover(time, values) == (pytest.approx(time[-1] - RELEASE), False, pytest.approx(-SWING))


def test_stuck_output_means_no_recovery():
    time, values = waveform(stuck_from=300)
    assert recover(time, values) == (pytest.approx(time[-1] - RELEASE), False, None)


def test_preamble_before_the_stimulus_is_not_compared():
    # held at the one level until the stimulus starts, released just before it
    time, values = waveform(preamble=SWING)
    recovery, recovered, _ = recovery_time(time, values, STIMULUS_START - 0.3 * PERIOD, WINDOW_START,
                                           PERIOD, WINDOW_BITS, STIMULUS_START, BITS)
    assert (recovery, recovered) == (0.0, True)


def test_release_after_the_window_fails():
    time, values = waveform()
    with pytest.raises(MeasurementError, match="before the window"):
        recovery_time(time, values, WINDOW_START + PERIOD, WINDOW_START, PERIOD, WINDOW_BITS,
                      STIMULUS_START, BITS)


def test_window_beyond_the_stimulus_fails():
    time, values = waveform()
    with pytest.raises(MeasurementError, match="inside the stimulus bits"):
        recovery_time(time, values, RELEASE, WINDOW_START, PERIOD, WINDOW_BITS, STIMULUS_START, 300)
