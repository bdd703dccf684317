import argparse
import math
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from .branch import second_branch
from .error import MeasurementError
from .eye import bit_errors, decide, eye_opening
from .loopgain import phase_margin, tian_loop_gain
from .noise import gain_at, integrated_noise
from .prbs import PERIOD, stimulus_deck, stimulus_points
from .recovery import recovery_time
from .release import acquisition_time, release_kick
from .response import lower_corner, upper_corner
from .settling import falling_midpoint, rising_midpoint, settling_time
from .swing import common_mode_range, limiting_ratio, swing_and_overshoot
from .timeline import include_text, read_timeline
from .wrdata import read_wrdata

UNITS = {
    "frequency": {"ghz": 1e9, "mhz": 1e6, "khz": 1e3, "hz": 1.0},
    "time": {"ns": 1e-9, "us": 1e-6, "ps": 1e-12},
    "phase": {"deg": 1.0},
    "eye": {"ui": 1.0},
    "noise": {"uarms": 1e-6, "narms": 1e-9, "parms": 1e-12},
    "voltage": {"v": 1.0, "mv": 1e-3, "uv": 1e-6},
    "percent": {"pct": 1.0},
    "current": {"ma": 1e-3, "ua": 1e-6, "na": 1e-9},
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
NAME = re.compile(r"[a-z][a-z0-9_]*")
SEQUENCE = "benches/sequence.inc"


def number(text):
    """A float, with an optional SPICE scale suffix (100p, 10meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def instant(text):
    """A time in seconds, or the name of an instant of the benches' timeline (data_start, window_622)."""
    if not NAME.fullmatch(text.strip()):
        return number(text)
    try:
        values = read_timeline(SEQUENCE)
    except MeasurementError as error:
        raise argparse.ArgumentTypeError(f"'{text}' needs the timeline: {error}") from None
    if text.strip() not in values or isinstance(values[text.strip()], int):
        raise argparse.ArgumentTypeError(f"'{text}' is neither a number nor an instant of the timeline")
    return values[text.strip()]


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be above 0")
    return value


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"'{text}' must be 1 or more")
    return value


def figure_name(text):
    if not NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(
            f"'{text}' is not a figure name (lower-case letters, digits and _)")
    return text


def unit_scale(name, kind):
    suffix = name.rsplit("_", 1)[-1]
    units = UNITS[kind]
    if "_" not in name or suffix not in units:
        allowed = ", ".join("_" + unit for unit in units)
        raise MeasurementError(f"figure name {name} must end in one of {allowed}")
    return units[suffix]


def emit(name, value, allow_zero=False):
    if isinstance(value, int):
        print(f"{name} = {value:d}")
        return
    if not math.isfinite(value) or (value == 0 and not allow_zero):
        raise MeasurementError(f"{name} came out as {value}, which is not a measurement")
    print(f"{name} = {value:.6g}")


def run_bandwidth(options):
    if options.upper is None and options.lower is None:
        options.upper = "bw_mhz"
    corners = [(name, finder, unit_scale(name, "frequency"))
               for name, finder in ((options.upper, upper_corner), (options.lower, lower_corner))
               if name is not None]
    record = read_wrdata(options.file, "frequency")
    magnitude = record.magnitude(options.vector)
    results = [(name, finder(record.scale, magnitude, options.reference) / scale)
               for name, finder, scale in corners]
    for name, value in results:
        emit(name, value)


def run_loop(options):
    unit_scale(options.name, "phase")
    crossing_scale = None
    if options.crossing is not None:
        crossing_scale = unit_scale(options.crossing, "frequency")
    first = read_wrdata(options.run1, "frequency")
    second = read_wrdata(options.run2, "frequency")
    if first.scale.shape != second.scale.shape or not np.allclose(first.scale, second.scale,
                                                                  rtol=1e-7, atol=0):
        raise MeasurementError(f"{options.run1} and {options.run2} have different frequency points")
    loop_gain = tian_loop_gain(first.complex(options.node), first.complex(options.current),
                               second.complex(options.node), second.complex(options.current))
    margin, crossing = phase_margin(first.scale, loop_gain)
    emit(options.name, margin, allow_zero=True)
    if crossing_scale is not None:
        emit(options.crossing, crossing / crossing_scale)


def run_settle(options):
    scale = unit_scale(options.name, "time")
    record = read_wrdata(options.file, "time")
    values = record.difference(options.vector, options.minus)
    if options.start_vector is not None:
        start = rising_midpoint(record.scale, record.real(options.start_vector))
    else:
        start = options.start_time
    emit(options.name, settling_time(record.scale, values, start, options.final_time,
                                     options.tolerance) / scale)


def run_release(options):
    kick_scale = unit_scale(options.kick, "voltage")
    time_scale = unit_scale(options.acquisition, "time")
    record = read_wrdata(options.file, "time")
    values = record.real(options.vector)
    start = rising_midpoint(record.scale, record.real(options.start_vector))
    release = falling_midpoint(record.scale, record.real(options.release_vector))
    kick = release_kick(record.scale, values, release)
    acquisition, settled = acquisition_time(record.scale, values, start, release, options.tolerance,
                                            options.hold)
    emit(options.kick, kick / kick_scale)
    emit(options.acquisition, acquisition / time_scale)
    emit(options.settled, int(settled))
    if not settled:
        print(f"rxmeasure release: note: {options.vector} still moves at release, so "
              f"{options.acquisition} is the whole interval up to release", file=sys.stderr)


def run_swing(options):
    swing_scale = unit_scale(options.name, "voltage")
    unit_scale(options.overshoot, "percent")
    record, values, period, _, centre = _eye_inputs(options)
    swing, overshoot = swing_and_overshoot(record.scale, values, options.window_start, period,
                                           options.bits, centre, options.threshold)
    emit(options.name, swing / swing_scale)
    emit(options.overshoot, overshoot, allow_zero=True)


def run_limiting(options):
    nominal_scale = unit_scale(options.nominal_swing, "voltage")
    ten_scale = unit_scale(options.ten_swing, "voltage")
    record = read_wrdata(options.file, "time")
    nominal = record.real(options.nominal)
    ten = record.real(options.ten)
    period = 1.0 / options.rate
    _, nominal_centre = _opening(record, nominal, options)
    _, ten_centre = _opening(record, ten, options)
    ratio, nominal_swing, ten_swing = limiting_ratio(
        record.scale, nominal, ten, options.window_start, period, options.bits, nominal_centre,
        ten_centre, options.threshold)
    emit(options.name, ratio)
    emit(options.nominal_swing, nominal_swing / nominal_scale)
    emit(options.ten_swing, ten_swing / ten_scale)


def run_common_mode(options):
    least_scale = unit_scale(options.least, "voltage")
    greatest_scale = unit_scale(options.greatest, "voltage")
    record = read_wrdata(options.file, "time")
    least, greatest = common_mode_range(record.scale, record.real(options.positive),
                                        record.real(options.negative), options.start)
    emit(options.least, least / least_scale)
    emit(options.greatest, greatest / greatest_scale)


def run_recovery(options):
    scale = unit_scale(options.name, "time")
    margin_scale = None if options.margin is None else unit_scale(options.margin, "voltage")
    record = read_wrdata(options.file, "time")
    values = record.difference(options.vector, options.minus)
    release = falling_midpoint(record.scale, record.real(options.release_vector))
    recovery, recovered, margin = recovery_time(
        record.scale, values, release, options.window_start, 1.0 / options.rate, options.bits,
        options.stimulus_start, options.stimulus_bits, options.max_latency, options.invert,
        options.threshold, options.min_crossings)
    emit(options.name, recovery / scale, allow_zero=True)
    emit(options.flag, int(recovered))
    if margin_scale is not None and margin is not None:
        emit(options.margin, margin / margin_scale, allow_zero=True)
    if not recovered:
        raise MeasurementError(
            f"errors last to the end of the record: not recovered within {recovery * 1e6:.3g} us "
            "of release")


def _opening(record, values, options):
    return eye_opening(record.scale, values, options.window_start, 1.0 / options.rate, options.bits,
                       options.threshold, options.min_crossings)


def _eye_inputs(options):
    record = read_wrdata(options.file, "time")
    values = record.difference(options.vector, options.minus)
    opening, centre = _opening(record, values, options)
    return record, values, 1.0 / options.rate, opening, centre


def run_eye(options):
    unit_scale(options.name, "eye")
    _, _, _, opening, _ = _eye_inputs(options)
    emit(options.name, opening)


def run_errors(options):
    record, values, period, _, centre = _eye_inputs(options)
    decisions = decide(record.scale, values, options.window_start, period, options.bits,
                       centre, options.threshold)
    wrong = bit_errors(decisions, options.window_start + centre * period,
                       options.stimulus_start, period, options.max_latency,
                       options.invert, options.stimulus_bits)
    emit(options.name, wrong, allow_zero=True)


def run_noise(options):
    scale = unit_scale(options.name, "noise")
    record = read_wrdata(options.file, "frequency")
    density = record.real(options.vector)
    output_rms = integrated_noise(record.scale, density, options.band[0], options.band[1])
    if options.zt is not None:
        transimpedance = options.zt
        if transimpedance <= 0:
            raise MeasurementError("the transimpedance must be positive")
    else:
        if options.zt_vector is None or options.zt_frequency is None:
            raise MeasurementError("--ac needs --zt-vector and --zt-frequency")
        response = read_wrdata(options.ac, "frequency")
        transimpedance = gain_at(response.scale, response.magnitude(options.zt_vector),
                                 options.zt_frequency)
    emit(options.name, output_rms / transimpedance / scale)


def run_branch(options):
    scale = unit_scale(options.name, "current")
    record = read_wrdata(options.file, options.scale)
    least, voltage, folded = second_branch(record.scale, record.real(options.vector), options.tolerance)
    emit(options.name, least / scale, allow_zero=True)
    if not folded:
        print(f"rxmeasure branch: note: {options.vector} rises over the whole sweep, so {options.name} is its "
              f"value at the end ({voltage:.4g} V)", file=sys.stderr)


def run_prbs(options, argv):
    points = stimulus_points(options.rate, options.bits, options.start, options.average,
                             options.peak_to_peak, options.edge, options.preamble)
    command = "python3 -m rxmeasure " + shlex.join(argv)
    text = stimulus_deck(options.source, options.nodes[0], options.nodes[1], points, command)
    try:
        Path(options.output).write_text(text)
    except OSError as error:
        raise MeasurementError(f"{options.output}: {error.strerror}") from None


def run_timeline(options):
    values = read_timeline(options.sequence)
    if options.include is not None:
        try:
            Path(options.include).write_text(include_text(values, options.sequence))
        except OSError as error:
            raise MeasurementError(f"{options.include}: {error.strerror}") from None
        return
    if options.name not in values:
        raise MeasurementError(f"the timeline has no {options.name}; it has {', '.join(values)}")
    value = values[options.name]
    print(value if isinstance(value, int) else f"{value:.6g}")


def parser():
    top = argparse.ArgumentParser(prog="python3 -m rxmeasure")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    bandwidth = commands.add_parser("bandwidth", help="-3 dB corners of an AC response")
    bandwidth.add_argument("file")
    bandwidth.add_argument("--vector", required=True)
    bandwidth.add_argument("--reference", type=positive, required=True, help="reference frequency, Hz")
    bandwidth.add_argument("--upper", type=figure_name, help="name of the upper corner (default bw_mhz)")
    bandwidth.add_argument("--lower", type=figure_name, help="name of the lower corner")

    loop = commands.add_parser("loop", help="phase margin by Tian's method")
    loop.add_argument("--run1", required=True, help="wrdata of the run with Vi ac 1")
    loop.add_argument("--run2", required=True, help="wrdata of the run with Ii ac 1")
    loop.add_argument("--node", required=True, help="voltage at the node Ii feeds, e.g. v(x)")
    loop.add_argument("--current", required=True, help="current through Vi, e.g. i(vi)")
    loop.add_argument("--name", type=figure_name, default="pm_deg")
    loop.add_argument("--crossing", type=figure_name, help="also print the unity-gain frequency")

    settle = commands.add_parser("settle", help="settling time of a transient")
    settle.add_argument("file")
    settle.add_argument("--vector", required=True)
    settle.add_argument("--minus", help="subtract this vector")
    start = settle.add_mutually_exclusive_group(required=True)
    start.add_argument("--start-time", type=instant)
    start.add_argument("--start-vector", help="start at the first rising 50%% crossing of this vector")
    settle.add_argument("--final-time", type=instant, required=True,
                        help="instant whose value the signal settles to")
    settle.add_argument("--tolerance", type=positive, required=True)
    settle.add_argument("--name", type=figure_name, default="settle_ns")

    span = argparse.ArgumentParser(add_help=False)
    span.add_argument("--rate", type=positive, required=True, help="bit rate, b/s")
    span.add_argument("--window-start", type=instant, required=True,
                      help="time, or an instant of the timeline such as window_622")
    span.add_argument("--bits", type=count, required=True)
    span.add_argument("--threshold", type=number, default=0.0)
    span.add_argument("--min-crossings", type=count, default=20)

    window = argparse.ArgumentParser(add_help=False, parents=[span])
    window.add_argument("file")
    window.add_argument("--vector", required=True)
    window.add_argument("--minus", help="subtract this vector")

    eye = commands.add_parser("eye", parents=[window], help="horizontal eye opening")
    eye.add_argument("--name", type=figure_name, default="eye_ui")

    stimulus = argparse.ArgumentParser(add_help=False)
    stimulus.add_argument("--stimulus-start", type=instant, required=True,
                          help="start time given to the prbs command, or its instant of the timeline")
    stimulus.add_argument("--stimulus-bits", type=count, help="bits given to the prbs command")
    stimulus.add_argument("--max-latency", type=int, default=PERIOD - 1)
    stimulus.add_argument("--invert", action="store_true",
                          help="the chain inverts, so a high photocurrent reads as 0")

    errors = commands.add_parser("errors", parents=[window, stimulus], help="bit errors against PRBS7")
    errors.add_argument("--name", type=figure_name, default="errors")

    swing = commands.add_parser("swing", parents=[window],
                                help="settled swing at bit centres and overshoot")
    swing.add_argument("--name", type=figure_name, default="swing_mv")
    swing.add_argument("--overshoot", type=figure_name, default="overshoot_pct")

    limiting = commands.add_parser("limiting", parents=[span],
                                   help="settled levels at the nominal input over those at ten times it")
    limiting.add_argument("file")
    limiting.add_argument("--nominal", required=True, help="vector of the record at the nominal input")
    limiting.add_argument("--ten", required=True, help="vector of the record at ten times the input")
    limiting.add_argument("--name", type=figure_name, default="limit_ratio",
                          help="the smaller of the high and low ratios")
    limiting.add_argument("--nominal-swing", type=figure_name, default="swing_nominal_mv")
    limiting.add_argument("--ten-swing", type=figure_name, default="swing_ten_mv")

    common = commands.add_parser("common-mode", help="least and greatest common mode")
    common.add_argument("file")
    common.add_argument("--positive", required=True)
    common.add_argument("--negative", required=True)
    common.add_argument("--from", dest="start", type=instant, required=True,
                        help="start of the span, which runs to the end of the record")
    common.add_argument("--least", type=figure_name, default="cm_min_mv")
    common.add_argument("--greatest", type=figure_name, default="cm_max_mv")

    release = commands.add_parser("release", help="kick after release and acquisition time")
    release.add_argument("file")
    release.add_argument("--vector", required=True)
    release.add_argument("--start-vector", required=True,
                         help="acquisition starts at the first rising 50%% crossing of this vector")
    release.add_argument("--release-vector", required=True,
                         help="release at the one falling 50%% crossing of this vector")
    release.add_argument("--tolerance", type=positive, required=True)
    release.add_argument("--hold", type=number, required=True,
                         help="least time inside the band before release for a settled acquisition")
    release.add_argument("--kick", type=figure_name, default="kick_mv")
    release.add_argument("--acquisition", type=figure_name, default="acq_ns")
    release.add_argument("--settled", type=figure_name, default="acq_settled",
                         help="printed as 1, or 0 when the signal still moves at release")

    recovery = commands.add_parser("recovery", parents=[window, stimulus],
                                   help="time from release to the last bit error")
    recovery.add_argument("--release-vector", required=True,
                          help="release at the one falling 50%% crossing of this vector")
    recovery.add_argument("--name", type=figure_name, default="recovery_ns")
    recovery.add_argument("--flag", type=figure_name, default="recovered",
                          help="printed as 1, or 0 when errors last into the window")
    recovery.add_argument("--margin", type=figure_name,
                          help="also print the least distance of the decisions from the threshold")

    noise = commands.add_parser("noise", help="input-referred integrated noise")
    noise.add_argument("file")
    noise.add_argument("--vector", required=True, help="output noise density, V/sqrt(Hz)")
    noise.add_argument("--band", type=positive, nargs=2, required=True, metavar=("F1", "F2"))
    gain = noise.add_mutually_exclusive_group(required=True)
    gain.add_argument("--zt", type=positive, help="transimpedance, ohm")
    gain.add_argument("--ac", help="wrdata of an AC run driven by a 1 A source")
    noise.add_argument("--zt-vector")
    noise.add_argument("--zt-frequency", type=positive)
    noise.add_argument("--name", type=figure_name, default="in_narms")

    branch = commands.add_parser("branch", help="least input current with a second operating point")
    branch.add_argument("file", help="wrdata of a DC sweep of the forced input")
    branch.add_argument("--vector", required=True, help="current into the input, A")
    branch.add_argument("--scale", default="v-sweep", help="name of the sweep's scale (default v-sweep)")
    branch.add_argument("--tolerance", type=number, default=1e-9,
                        help="least fall below the largest current so far that counts as a fold, A")
    branch.add_argument("--name", type=figure_name, default="branch_ua")

    prbs = commands.add_parser("prbs", help="write a PRBS7 current source for ngspice")
    prbs.add_argument("--output", required=True)
    prbs.add_argument("--source", required=True, help="instance name, e.g. Iphoto")
    prbs.add_argument("--nodes", nargs=2, required=True, metavar=("PLUS", "MINUS"),
                      help="current flows from PLUS through the source into MINUS")
    prbs.add_argument("--rate", type=positive, required=True)
    prbs.add_argument("--bits", type=count, required=True)
    prbs.add_argument("--start", type=instant, required=True,
                      help="end of the preamble, or its instant of the timeline")
    prbs.add_argument("--average", type=positive, required=True)
    prbs.add_argument("--peak-to-peak", type=positive, required=True)
    prbs.add_argument("--edge", type=positive, required=True, help="10-90%% edge time")
    prbs.add_argument("--preamble", type=number,
                      help="level held before start (default the average)")
    times = commands.add_parser("timeline", help="the benches' instants that follow from n_acq")
    times.add_argument("--sequence", default=SEQUENCE, help="file that sets n_acq")
    target = times.add_mutually_exclusive_group(required=True)
    target.add_argument("name", nargs="?", help="print this instant, in seconds, or this count")
    target.add_argument("--include", help="write every instant as ngspice parameters to this file")
    return top


RUNNERS = {
    "bandwidth": run_bandwidth, "loop": run_loop, "settle": run_settle, "eye": run_eye,
    "errors": run_errors, "noise": run_noise, "swing": run_swing, "limiting": run_limiting,
    "common-mode": run_common_mode, "release": run_release, "recovery": run_recovery,
    "timeline": run_timeline, "branch": run_branch,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser().parse_args(argv)
    try:
        if options.command == "prbs":
            run_prbs(options, argv)
        else:
            RUNNERS[options.command](options)
    except MeasurementError as error:
        print(f"rxmeasure {options.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
