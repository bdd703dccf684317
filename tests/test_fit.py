import numpy as np
import pytest

from rxmeasure import MeasurementError
from rxmeasure.fit import limiting_swing, loop_crossing, one_pole, two_pole

FREQUENCY = np.logspace(3, 10, 141)
TOP = 1.24416e9


def s(frequency):
    return 2j * np.pi * frequency


def second_order(gain, natural, damping, frequency=FREQUENCY):
    ratio = s(frequency) / (2 * np.pi * natural)
    return gain / (1 + 2 * damping * ratio + ratio ** 2)


def test_two_pole_recovered():
    gain, natural, damping, error = two_pole(FREQUENCY, second_order(1810, 1.14e9, 0.69), 3e6, TOP)
    assert gain == pytest.approx(1810, rel=1e-3)
    assert natural == pytest.approx(1.14e9, rel=2e-3)
    assert damping == pytest.approx(0.69, rel=2e-3)
    assert error < 0.01


def test_two_real_poles_recovered():
    # 300 MHz and 3 GHz: w0 is their geometric mean and 2 z w0 their sum
    response = 1700 / ((1 + s(FREQUENCY) / (2 * np.pi * 300e6)) * (1 + s(FREQUENCY) / (2 * np.pi * 3e9)))
    _, natural, damping, _ = two_pole(FREQUENCY, response, 3e6, 2e9)
    assert natural == pytest.approx(np.sqrt(300e6 * 3e9), rel=2e-3)
    assert damping == pytest.approx(3.3e9 / (2 * np.sqrt(300e6 * 3e9)), rel=2e-3)


def test_one_pole_as_a_far_second_pole():
    # the second pole goes beyond the band, and the first stays where it is
    response = 1700 / (1 + s(FREQUENCY) / (2 * np.pi * 208e6))
    _, natural, damping, error = two_pole(FREQUENCY, response, 3e6, 311e6)
    assert natural / (2 * damping) == pytest.approx(208e6, rel=2e-3)
    assert damping >= 5
    assert error < 0.01


def test_one_pole_recovered():
    response = 3.4 / (1 + s(FREQUENCY) / (2 * np.pi * 1.9e9))
    gain, pole, error = one_pole(FREQUENCY, response, 3e6, TOP)
    assert gain == pytest.approx(3.4, rel=1e-4)
    assert pole == pytest.approx(1.9e9, rel=1e-3)
    assert error < 0.01


def test_fits_take_the_magnitude():
    # a pure delay moves the phase only
    delay = np.exp(-s(FREQUENCY) * 150e-12)
    response = 3.4 / (1 + s(FREQUENCY) / (2 * np.pi * 240e6))
    assert one_pole(FREQUENCY, response * delay, 3e6, 311e6)[1] == pytest.approx(240e6, rel=1e-3)
    pair = second_order(1700, 900e6, 0.6)
    assert two_pole(FREQUENCY, pair * delay, 3e6, TOP)[1] == pytest.approx(900e6, rel=2e-3)


def test_flat_response_fails():
    flat = np.full(len(FREQUENCY), 2.0 + 0j)
    with pytest.raises(MeasurementError, match="no falling pole"):
        one_pole(FREQUENCY, flat, 3e6, TOP)
    with pytest.raises(MeasurementError, match="no two-pole shape"):
        two_pole(FREQUENCY, flat, 3e6, TOP)


def test_wrong_shape_fails():
    # a shelf from 30 to 300 MHz, which no pole alone can follow
    shelf = (1 + s(FREQUENCY) / (2 * np.pi * 300e6)) / (1 + s(FREQUENCY) / (2 * np.pi * 30e6))
    with pytest.raises(MeasurementError, match="misses the response"):
        one_pole(FREQUENCY, shelf, 3e6, TOP)
    with pytest.raises(MeasurementError, match="misses the response"):
        two_pole(FREQUENCY, shelf, 3e6, TOP)


def test_garbled_input_fails():
    response = 3.4 / (1 + s(FREQUENCY) / (2 * np.pi * 1.9e9))
    broken = response.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        one_pole(FREQUENCY, broken, 3e6, TOP)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        two_pole(FREQUENCY[::-1], response, 3e6, TOP)
    with pytest.raises(MeasurementError, match="not inside the sweep"):
        one_pole(FREQUENCY, response, 3e6, 2e10)
    with pytest.raises(MeasurementError, match="differ in length"):
        one_pole(FREQUENCY[:-1], response, 3e6, TOP)
    with pytest.raises(MeasurementError, match="zero inside the band"):
        one_pole(FREQUENCY, np.zeros_like(response), 3e6, TOP)


def test_inverted_block_fails():
    response = 3.4 / (1 + s(FREQUENCY) / (2 * np.pi * 1.9e9))
    with pytest.raises(MeasurementError, match="inverted"):
        one_pole(FREQUENCY, -response, 3e6, TOP)
    with pytest.raises(MeasurementError, match="inverted"):
        two_pole(FREQUENCY, -second_order(1810, 1.14e9, 0.69), 3e6, TOP)


def integrator(crossing, dc_gain=1000):
    # an integrator of finite gain, real and positive at the low end like the circuit's
    return dc_gain / (1 + s(FREQUENCY) * dc_gain / (2 * np.pi * crossing))


@pytest.mark.parametrize("crossing, low, high", [(40e3, 1e3, 3e6), (30e6, 1e5, 1e9)])
def test_loop_crossing_of_an_integrator_loop(crossing, low, high):
    opened = second_order(1800, 1.1e9, 0.7)
    closed = opened / (1 + integrator(crossing))
    assert loop_crossing(FREQUENCY, opened, closed, low, high) == pytest.approx(crossing, rel=1e-2)


def test_loop_crossing_fails_without_a_loop():
    opened = second_order(1800, 1.1e9, 0.7)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        loop_crossing(FREQUENCY, opened, opened / 1.5, 1e3, 3e6)
    with pytest.raises(MeasurementError, match="not positive"):
        loop_crossing(FREQUENCY, opened, -opened / 10, 1e3, 3e6)


def limiter(level_in, gain, swing):
    return swing / 2 * np.tanh(2 * gain * level_in / swing)


@pytest.mark.parametrize("gain", [40.0, 15.0])
def test_tanh_swing_recovered(gain):
    level_in = np.linspace(-0.3, 0.3, 121)
    assert limiting_swing(level_in, limiter(level_in, gain, 1.5)) == pytest.approx(1.5, rel=1e-4)
    assert limiting_swing(level_in, limiter(level_in, gain, 0.75)) == pytest.approx(0.75, rel=1e-4)


def test_swing_stops_where_the_driver_folds_back():
    # the driver turns back at 0.25 of the sweep from each end, and beyond the high turn it falls
    # through zero once more, as a tia pushed out of its range does
    sweep = np.linspace(-1, 1, 201)
    level_in = 0.3 * np.sin(0.8 * np.pi * sweep)
    level_in[sweep > 0.8] -= 0.5
    assert limiting_swing(level_in, limiter(level_in, 40, 1.5)) == pytest.approx(1.5, rel=1e-4)
    assert limiting_swing(level_in[::-1], limiter(level_in[::-1], 40, 1.5)) == pytest.approx(1.5, rel=1e-4)


def test_swing_fails_short_of_limiting():
    level_in = np.linspace(-0.08, 0.08, 81)
    with pytest.raises(MeasurementError, match="does not reach limiting"):
        limiting_swing(level_in, limiter(level_in, 4, 1.5))
    lopsided = np.linspace(-0.3, 0.01, 81)
    with pytest.raises(MeasurementError, match="high end"):
        limiting_swing(lopsided, limiter(lopsided, 20, 1.5))
    lopsided = np.linspace(-0.01, 0.3, 81)
    with pytest.raises(MeasurementError, match="low end"):
        limiting_swing(lopsided, limiter(lopsided, 20, 1.5))


def test_swing_fails_on_garbled_transfer():
    level_in = np.linspace(-0.08, 0.08, 81)
    with pytest.raises(MeasurementError, match="rise through zero"):
        limiting_swing(level_in, -limiter(level_in, 40, 1.5))
    broken = limiter(level_in, 40, 1.5)
    broken[10] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        limiting_swing(level_in, broken)
    with pytest.raises(MeasurementError, match="at least 8 points"):
        limiting_swing(level_in[:5], broken[:5])
    dip = limiter(level_in, 40, 1.5) - 0.3 * np.exp(-((level_in - 0.05) / 0.005) ** 2)
    with pytest.raises(MeasurementError, match="falls where it should rise"):
        limiting_swing(level_in, dip)
