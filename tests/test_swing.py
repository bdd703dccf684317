import re

import numpy as np
import pytest

from rxmeasure import (MeasurementError, common_mode_range, eye_opening, limiting_ratio, prbs7,
                       settled_levels, swing_and_overshoot)
from rxmeasure.__main__ import main
from support import CASES, write_wrdata

PERIOD = 1 / 622.08e6
BITS = 127
RAMP = 0.2
TAU = 0.05


def run_ends(bits):
    ends = np.zeros(len(bits), dtype=bool)
    for index in range(2, len(bits) - 1):
        ends[index] = (bits[index] == bits[index - 1] == bits[index - 2]
                       and bits[index + 1] != bits[index])
    return ends


def waveform(high, low, short=1.0, overshoot_high=0.0, overshoot_low=0.0, samples_per_bit=200):
    """Bits at high or low where they end a run of three or more, elsewhere at short times that.

    Each change of polarity ramps over RAMP UI and then overshoots by the new
    bit's own share, decaying with TAU UI.
    """
    bits = prbs7(BITS)
    ends = run_ends(bits)
    target = np.where(bits == 1, high, low) * np.where(ends, 1.0, short)
    time = np.arange(BITS * samples_per_bit + 1) * (PERIOD / samples_per_bit)
    position = np.minimum(time / PERIOD, BITS - 1e-9)
    index = position.astype(int)
    phase = position - index
    previous = target[np.maximum(index - 1, 0)]
    current = target[index]
    values = previous + (current - previous) * np.clip(phase / RAMP, 0, 1)
    flips = (bits[index] != bits[np.maximum(index - 1, 0)]) & (phase > RAMP)
    share = np.where(bits[index] == 1, overshoot_high, overshoot_low)
    values = values + np.where(flips, share * current * np.exp(-(phase - RAMP) / TAU), 0)
    return time, values


def measure(time, values):
    _, centre = eye_opening(time, values, 0.0, PERIOD, BITS - 1)
    return centre, swing_and_overshoot(time, values, 0.0, PERIOD, BITS - 1, centre)


def test_levels_come_from_run_ends_only():
    time, values = waveform(0.15, -0.12, short=0.8)
    _, centre = eye_opening(time, values, 0.0, PERIOD, BITS - 1)
    high, low = settled_levels(time, values, 0.0, PERIOD, BITS - 1, centre)
    assert high == pytest.approx(0.15, rel=1e-6)
    assert low == pytest.approx(-0.12, rel=1e-6)


@pytest.mark.parametrize("high, low, swing", [(0.15, -0.12, 0.12), (0.11, -0.14, 0.11)])
def test_swing_is_the_smaller_magnitude(high, low, swing):
    time, values = waveform(high, low)
    _, (found, overshoot) = measure(time, values)
    assert found == pytest.approx(swing, rel=1e-6)
    assert overshoot == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("overshoot_high, overshoot_low, expected", [
    (0.2, 0.1, 20.0),
    (0.1, 0.25, 25.0),
])
def test_overshoot_is_the_larger_polarity(overshoot_high, overshoot_low, expected):
    # each polarity against its own settled level
    time, values = waveform(0.15, -0.10, overshoot_high=overshoot_high, overshoot_low=overshoot_low)
    _, (swing, overshoot) = measure(time, values)
    assert swing == pytest.approx(0.10, rel=1e-6)
    assert overshoot == pytest.approx(expected, rel=1e-3)


def test_short_bits_overshoot_against_the_settled_level():
    # the first bit after an edge sits at 0.8 of the level, so 50% on it is 20% over the settled level
    time, values = waveform(0.15, -0.15, short=0.8, overshoot_high=0.5, overshoot_low=0.5)
    _, (_, overshoot) = measure(time, values)
    assert overshoot == pytest.approx(20.0, rel=1e-3)


def test_pattern_without_runs_fails():
    time = np.arange(0, 40 * PERIOD, PERIOD / 100)
    values = 0.1 * np.sign(np.sin(np.pi * time / PERIOD + 0.3))
    with pytest.raises(MeasurementError, match="0 runs of three or more ones"):
        settled_levels(time, values, 0.0, PERIOD, 38, 0.5)


def test_levels_on_one_side_fail():
    time, values = waveform(0.15, -0.12)
    with pytest.raises(MeasurementError, match="either side of zero"):
        swing_and_overshoot(time, values + 0.2, 0.0, PERIOD, BITS - 1, 0.6, threshold=0.2)


@pytest.mark.parametrize("dip, peak", [(200e-9, 300e-9), (300e-9, 200e-9)])
def test_common_mode_range_after_start(dip, peak):
    time = np.arange(0, 500e-9, 0.1e-9)
    common = (0.75 - 0.2 * np.exp(-((time - 50e-9) / 5e-9) ** 2)
              - 0.03 * np.exp(-((time - dip) / 5e-9) ** 2)
              + 0.05 * np.exp(-((time - peak) / 5e-9) ** 2))
    difference = 0.3 * np.sign(np.sin(2 * np.pi * time / 7e-9))
    least, greatest = common_mode_range(time, common + difference / 2, common - difference / 2, 100e-9)
    assert least == pytest.approx(0.72, abs=1e-6)
    assert greatest == pytest.approx(0.80, abs=1e-6)


def test_common_mode_start_outside_record_fails():
    time = np.arange(0, 500e-9, 0.1e-9)
    with pytest.raises(MeasurementError, match="not inside the record"):
        common_mode_range(time, np.full_like(time, 0.8), np.full_like(time, 0.7), 600e-9)


def ratio(nominal, ten):
    time, nominal_values = waveform(*nominal, short=0.8)
    _, ten_values = waveform(*ten, short=0.8)
    centres = [eye_opening(time, values, 0.0, PERIOD, BITS - 1)[1] for values in (nominal_values, ten_values)]
    return limiting_ratio(time, nominal_values, ten_values, 0.0, PERIOD, BITS - 1, *centres)


def test_limiting_ratio_of_settled_levels():
    found, nominal_swing, ten_swing = ratio((0.15, -0.12), (0.16, -0.128))
    assert found == pytest.approx(0.9375, rel=1e-6)
    assert nominal_swing == pytest.approx(0.12, rel=1e-6)
    assert ten_swing == pytest.approx(0.128, rel=1e-6)


def test_limiting_ratio_of_swapped_records_is_the_inverse():
    found, nominal_swing, ten_swing = ratio((0.16, -0.128), (0.15, -0.12))
    assert found == pytest.approx(1 / 0.9375, rel=1e-6)
    assert (nominal_swing, ten_swing) == pytest.approx((0.128, 0.12), rel=1e-6)


@pytest.mark.parametrize("nominal, ten, expected", [
    ((0.12, -0.15), (0.15, -0.16), 0.8),
    ((0.15, -0.12), (0.16, -0.15), 0.8),
])
def test_limiting_ratio_takes_the_worse_polarity(nominal, ten, expected):
    assert ratio(nominal, ten)[0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("nominal_offset, ten_offset, record", [
    (0.14, 0.0, "nominal"),
    (0.0, 0.14, "ten-times"),
])
def test_limiting_levels_on_one_side_fail(nominal_offset, ten_offset, record):
    # decided about 0.1, so the low level of the shifted record stays at 0.02
    time, values = waveform(0.15, -0.12)
    with pytest.raises(MeasurementError, match=f"of the {record} record do not lie on either side of zero"):
        limiting_ratio(time, values + nominal_offset, values + ten_offset, 0.0, PERIOD, BITS - 1, 0.6, 0.6,
                       threshold=0.1)


def test_limiting_ten_times_level_of_zero_fails():
    time, nominal = waveform(0.15, -0.12)
    _, ten = waveform(0.0, -0.12)
    with pytest.raises(MeasurementError, match="ten-times record is zero"):
        limiting_ratio(time, nominal, ten, 0.0, PERIOD, BITS - 1, 0.6, 0.6)


def test_limiting_window_outside_the_record_fails():
    time, values = waveform(0.15, -0.12)
    with pytest.raises(MeasurementError, match="not inside the record"):
        limiting_ratio(time, values, values, 10 * PERIOD, PERIOD, BITS - 1, 0.6, 0.6)


LIMITING = ["--nominal", "nominal155", "--ten", "out155", "--rate", str(1 / PERIOD), "--window-start", "0",
            "--bits", str(BITS - 1), "--name", "limit_ratio_155", "--nominal-swing", "swing_nominal_155_mv",
            "--ten-swing", "swing_ten_155_mv"]


def limiting_record(path):
    time, nominal = waveform(0.15, -0.12, short=0.8)
    _, ten = waveform(0.16, -0.125, short=0.8)
    return write_wrdata(path, "time", time, {"nominal155": nominal, "out155": ten})


def test_limiting_command_prints_the_ratio_and_swings(tmp_path, capsys):
    assert main(["limiting", str(limiting_record(tmp_path / "ten.dat")), *LIMITING]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert all(re.fullmatch(r"[a-z][a-z0-9_]* = -?\d+(\.\d+)?(e[+-]\d+)?", line) for line in lines)
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["limit_ratio_155", "swing_nominal_155_mv", "swing_ten_155_mv"]
    assert float(figures["limit_ratio_155"]) == pytest.approx(0.9375, rel=1e-5)
    assert float(figures["swing_nominal_155_mv"]) == pytest.approx(120, rel=1e-5)
    assert float(figures["swing_ten_155_mv"]) == pytest.approx(125, rel=1e-5)


@pytest.mark.parametrize("case, arguments, message", [
    ("ten.dat", ["--ten", "out622"], "no vector out622"),
    ("ten.dat", ["--nominal", "nominal622"], "no vector nominal622"),
    ("ten.dat", ["--window-start", "20n"], "not inside the record"),
    (CASES / "garbled_tran.txt", [], "is not a number"),
])
def test_limiting_command_bad_input_prints_no_figure(tmp_path, capsys, case, arguments, message):
    path = limiting_record(tmp_path / "ten.dat") if case == "ten.dat" else case
    options = dict(zip(LIMITING[::2], LIMITING[1::2]))
    options.update(dict(zip(arguments[::2], arguments[1::2])))
    assert main(["limiting", str(path), *[item for pair in options.items() for item in pair]]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("rxmeasure limiting: error: ")
    assert message in captured.err
