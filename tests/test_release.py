import numpy as np
import pytest

from rxmeasure import MeasurementError, falling_midpoint
from rxmeasure.release import acquisition_time, release_kick

TIME = np.arange(0, 1e-6 + 1e-13, 0.1e-9)
START = 100e-9
RELEASE = 400e-9
TOLERANCE = 0.5e-3
HOLD = 25.72e-9
TAU = 10e-9


def step(centre, rising=True, width=0.1e-9):
    edge = np.clip((TIME - centre) / width + 0.5, 0, 1)
    return 1.2 * (edge if rising else 1 - edge)


def bump(centre, height, half_width=2e-9):
    return height * np.clip(1 - np.abs(TIME - centre) / half_width, 0, None)


def acquisition(amplitude, tau=TAU, level=0.05):
    return level + np.where(TIME > START, amplitude * np.exp(-(TIME - START) / tau), amplitude)


def test_release_is_the_falling_midpoint():
    # acq rises from its power-up value, then falls once at release
    acq = np.minimum(step(0.5e-9), step(RELEASE, rising=False))
    assert falling_midpoint(TIME, acq) == pytest.approx(RELEASE, abs=1e-12)


def test_release_must_be_one_falling_edge():
    with pytest.raises(MeasurementError, match="0 times"):
        falling_midpoint(TIME, step(RELEASE))
    twice = np.maximum(step(RELEASE, rising=False), np.minimum(step(450e-9), step(600e-9, rising=False)))
    with pytest.raises(MeasurementError, match="2 times"):
        falling_midpoint(TIME, twice)
    with pytest.raises(MeasurementError, match="never changes"):
        falling_midpoint(TIME, np.full_like(TIME, 1.2))


@pytest.mark.parametrize("amplitude", [20e-3, -20e-3])
def test_exponential_acquires_at_tau_ln_ratio(amplitude):
    acquired, settled = acquisition_time(TIME, acquisition(amplitude), START, RELEASE, TOLERANCE, HOLD)
    assert settled
    assert acquired == pytest.approx(TAU * np.log(20e-3 / TOLERANCE), rel=1e-3)


def test_band_is_centred_on_the_value_at_release():
    # a 0.4 mV drift after release must not move the band
    values = acquisition(20e-3) + np.where(TIME > RELEASE, 0.4e-3 * (TIME - RELEASE) / 600e-9, 0)
    acquired, _ = acquisition_time(TIME, values, START, RELEASE, TOLERANCE, HOLD)
    assert acquired == pytest.approx(TAU * np.log(40), rel=1e-3)


@pytest.mark.parametrize("interval, settled", [(40e-9, False), (60e-9, False), (80e-9, True)])
def test_band_entered_within_hold_of_release_is_not_settled(interval, settled):
    # the band around the value at release is entered 8.6, 23.6 or 43.2 ns before release
    start = RELEASE - interval
    values = 0.05 + np.where(TIME > start, 20e-3 * np.exp(-(TIME - start) / TAU), 20e-3)
    acquired, flag = acquisition_time(TIME, values, start, RELEASE, TOLERANCE, HOLD)
    assert flag == settled
    enters = -TAU * np.log(TOLERANCE / 20e-3 + np.exp(-interval / TAU))
    assert acquired == pytest.approx(enters if settled else interval, rel=1e-3)


def test_slow_tail_is_not_settled():
    # 5 mV left at release with a tau of 400 ns: the band is entered 38 ns before release,
    # but the signal drifts by 0.33 mV over the hold time
    tau = 400e-9
    release = 800e-9
    start = release - tau * np.log(4)
    values = np.where(TIME > start, 20e-3 * np.exp(-(TIME - start) / tau), 20e-3)
    acquired, settled = acquisition_time(TIME, values, start, release, TOLERANCE, HOLD)
    assert not settled
    assert acquired == pytest.approx(release - start, rel=1e-9)


def test_slewing_at_release_gives_the_whole_interval():
    values = 0.05 - 0.2e-3 * np.clip(TIME - START, 0, None) / 1e-9
    acquired, settled = acquisition_time(TIME, values, START, RELEASE, TOLERANCE, HOLD)
    assert not settled
    assert acquired == pytest.approx(RELEASE - START, rel=1e-9)


def test_signal_inside_the_band_fails():
    with pytest.raises(MeasurementError, match="never leaves"):
        acquisition_time(TIME, np.full_like(TIME, 0.05), START, RELEASE, TOLERANCE, HOLD)


def test_instants_out_of_order_fail():
    with pytest.raises(MeasurementError, match="before the release"):
        acquisition_time(TIME, acquisition(20e-3), RELEASE, START, TOLERANCE, HOLD)
    with pytest.raises(MeasurementError, match="not inside the record"):
        acquisition_time(TIME, acquisition(20e-3), START, 2e-6, TOLERANCE, HOLD)


@pytest.mark.parametrize("first, second, expected", [
    (1.5e-3, -0.8e-3, 1.5e-3),
    (0.8e-3, -1.2e-3, 1.2e-3),
])
def test_kick_is_the_largest_deviation_after_release(first, second, expected):
    # a 3 mV excursion before release and a 2 mV offset at release must not count
    values = 2e-3 + bump(300e-9, 3e-3) + bump(RELEASE + 3e-9, first) + bump(700e-9, second)
    assert release_kick(TIME, values, RELEASE) == pytest.approx(expected, rel=1e-6)


def test_kick_needs_a_record_after_release():
    with pytest.raises(MeasurementError, match="nothing after it"):
        release_kick(TIME, acquisition(20e-3), TIME[-1])
    with pytest.raises(MeasurementError, match="not inside the record"):
        release_kick(TIME, acquisition(20e-3), 2e-6)
