import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxmeasure import (MeasurementError, bit_errors, decide, eye_opening,
                       integrated_noise, read_wrdata, stimulus_deck, stimulus_points, upper_corner)
from rxmeasure.fit import limiting_swing, loop_crossing, one_pole, two_pole
from rxmeasure.noisegen import noise_table, shaped_noise
from rxmeasure.timeline import acquisition_count

BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "thrurx.va"
SEQUENCE = BENCHES / "sequence.inc"

RATES = {"622": 622.08e6, "155": 155.52e6}
CLOCK_PERIOD = 1 / 77.76e6
REFERENCE = 10e6
FIT_LOW = 3e6

# long record at the typical corner
RECORD_CORNER = "tt"
PRBS_START = 200e-9
PRBS_BITS = 10100
WINDOW_SKIP = 20
WINDOW_BITS = 10000
NOISE_BAND = (10e3, 1e9)
NOISE_STEP = 0.125e-9
NOISE_SEED = 622

PROBLEMS = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error", r"\bfatal\b", r"\bfailed\b", r"timestep too small", r"no such vector",
    r"not available or has zero length", r"could not find", r"singular matrix",
    r"unknown (model|subckt|device)")]
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class BenchError(Exception):
    """A simulation, a compilation or an input of the bench failed."""


def log_problems(text):
    """Lines of an ngspice log that show a failed run, a failed measure or a missing vector."""
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in PROBLEMS)]


def printed(text, name):
    """The value that an ngspice print left in its log as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the log prints {name} {len(found)} times, once is expected")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    return value


def emit(name, value):
    if isinstance(value, int):
        print(f"{name} = {value:d}", flush=True)
        return
    if not math.isfinite(value):
        raise BenchError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}", flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def prepare(template, folder, includes):
    """Copy a bench deck into the run folder with its includes made absolute and lines added after the title."""
    lines = template.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str((template.parent / match.group(2)).resolve())
        body.append(line)
    deck = Path(folder) / template.name
    deck.write_text("\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n")
    return deck


def simulate(deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    problems = log_problems(log)
    if result.returncode != 0 or problems:
        shown = "; ".join(problems[:5]) or f"exit status {result.returncode}"
        raise BenchError(f"{deck.name}: {shown} (see {deck.with_suffix('.log')})")
    return log


def compile_model(folder):
    target = Path(folder) / "thrurx.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True,
                            text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}: {result.stdout}{result.stderr}")


def fit_mode(receiver, swing, mode, cm):
    frequency = receiver.scale
    top = 2 * RATES[mode]
    tia = receiver.complex("tia" + mode)
    stage1 = receiver.complex("s1" + mode)
    stage2 = receiver.complex("s2" + mode)
    limiter = receiver.complex("la" + mode)
    output = receiver.complex("out" + mode)

    zt, natural, damping, _ = two_pole(frequency, tia, FIT_LOW, top)
    gain1, pole1, _ = one_pole(frequency, stage1 / tia, FIT_LOW, top)
    gain2, pole2, _ = one_pole(frequency, stage2 / stage1, FIT_LOW, top)
    gain3, pole3, _ = one_pole(frequency, limiter / stage2, FIT_LOW, top)
    buffer_gain, buffer_pole, _ = one_pole(frequency, output / limiter, FIT_LOW, top)

    # loop gains: the correction divides the tia's own response, flat below its band
    release = loop_crossing(frequency, np.full(len(frequency), zt), tia, frequency[0], FIT_LOW)
    acquisition = loop_crossing(frequency, tia, receiver.complex("tiaacq" + mode), 1e6, top)

    drive = swing.real("in" + mode)
    return {
        "zt_dbohm": 20 * math.log10(zt),
        "tia_natural_hz": natural,
        "tia_damping": damping,
        "la_pole1_hz": pole1,
        "la_pole2_hz": pole2,
        "la_gain": gain1 * gain2 * gain3,
        "la_swing_v": limiting_swing(drive, swing.real("la" + mode)),
        "la_pole3_hz": pole3,
        "buf_gain": buffer_gain,
        "buf_swing_v": limiting_swing(drive, swing.real("out" + mode)),
        "buf_pole_hz": buffer_pole,
        "cm_v": cm,
        "hp_acq_hz": acquisition,
        "hp_release_hz": release,
    }


FIGURES = [
    ("zt_dbohm", "zt_{mode}_dbohm", 1.0),
    ("tia_natural_hz", "tia_natural_{mode}_mhz", 1e6),
    ("tia_damping", "tia_damping_{mode}", 1.0),
    ("la_pole1_hz", "la_pole1_{mode}_mhz", 1e6),
    ("la_pole2_hz", "la_pole2_{mode}_mhz", 1e6),
    ("la_gain", "la_gain_{mode}", 1.0),
    ("la_swing_v", "la_swing_{mode}_v", 1.0),
    ("la_pole3_hz", "la_pole3_{mode}_mhz", 1e6),
    ("buf_gain", "buf_gain_{mode}", 1.0),
    ("buf_swing_v", "buf_swing_{mode}_v", 1.0),
    ("buf_pole_hz", "buf_pole_{mode}_mhz", 1e6),
    ("cm_v", "cm_{mode}_v", 1.0),
    ("hp_acq_hz", "hp_acq_{mode}_mhz", 1e6),
    ("hp_release_hz", "hp_release_{mode}_khz", 1e3),
]


def model_cards(parameters, threshold):
    lines = []
    for mode, values in parameters.items():
        lines.append(f".model rx{mode} thrurx_model")
        lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
        lines.append(f"+ acq_threshold_v={threshold:.6g}")
    return "\n".join(lines) + "\n"


def long_record(folder, header, netlist, cards, model):
    # input-referred noise of the receiver, and the output noise that the model makes of it
    simulate(prepare(BENCHES / "model_noise.sp", folder, [header, netlist]))
    spectrum = read_wrdata(folder / "model_noise.dat", "frequency")
    frequency = spectrum.scale
    output_density = spectrum.real("onoise_spectrum")
    input_density = spectrum.real("inoise_spectrum")
    transimpedance = float(np.interp(np.log(1e6), np.log(frequency), output_density / input_density))
    response = np.exp(np.interp(np.log(frequency), np.log(model.scale),
                                np.log(model.magnitude("out622"))))
    figures = {
        "receiver_in_622_narms": integrated_noise(frequency, output_density, *NOISE_BAND)
        / transimpedance * 1e9,
        "noise_source_622_narms": integrated_noise(frequency, input_density, *NOISE_BAND) * 1e9,
        "receiver_noise_out_622_mvrms": integrated_noise(frequency, output_density, *NOISE_BAND) * 1e3,
        "noise_out_622_mvrms": integrated_noise(frequency, input_density * response, *NOISE_BAND) * 1e3,
    }

    # stimulus: mean level through acquisition, then PRBS7
    period = 1 / RATES["622"]
    release = acquisition_count(SEQUENCE.read_text()) * CLOCK_PERIOD
    if release + 10e-9 > PRBS_START:
        raise BenchError(f"release at {release * 1e9:.1f} ns leaves no preamble before the PRBS")
    record_end = PRBS_START + (PRBS_BITS + 10) * period
    points = stimulus_points(RATES["622"], PRBS_BITS, PRBS_START, 10e-6, 20e-6, 100e-12)
    photocurrent = folder / "model_prbs.inc"
    photocurrent.write_text(stimulus_deck("ipd6", "0", "pd6", points, "the model bench"))
    count = int(math.ceil(record_end / NOISE_STEP)) + 1
    samples = shaped_noise(frequency, input_density, *NOISE_BAND, NOISE_STEP, count, NOISE_SEED)
    (folder / "model_input_noise.txt").write_text(noise_table(NOISE_STEP, samples))
    timing = folder / "model_record.inc"
    timing.write_text(f".param release={release:.9g} record_end={record_end:.9g}\n"
                      f".csparam record_end={{record_end}}\n")

    simulate(prepare(BENCHES / "model_record.sp", folder, [header, cards, photocurrent, timing]))
    record = read_wrdata(folder / "model_record.dat", "time")
    values = record.real("out622")
    start = PRBS_START + WINDOW_SKIP * period
    opening, centre = eye_opening(record.scale, values, start, period, WINDOW_BITS)
    decisions = decide(record.scale, values, start, period, WINDOW_BITS, centre)
    figures["eye_622_ui"] = opening
    figures["errors_622"] = int(bit_errors(decisions, start + centre * period, PRBS_START, period,
                                           stimulus_bits=PRBS_BITS))
    return figures


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

    # block simulations
    simulate(prepare(BENCHES / "model_swing.sp", folder, [header, netlist]))
    receiver_log = simulate(prepare(BENCHES / "model_receiver.sp", folder, [header, netlist]))
    receiver = read_wrdata(folder / "model_receiver.dat", "frequency")
    parameters = {}
    for mode in RATES:
        swing = read_wrdata(folder / f"model_swing_{mode}.dat", "v-sweep")
        parameters[mode] = fit_mode(receiver, swing, mode, printed(receiver_log, f"cm_{mode}_v"))
        for key, name, scale in FIGURES:
            emit(name.format(mode=mode), parameters[mode][key] / scale)

    # the model against the receiver
    compile_model(folder)
    cards = folder / "model.inc"
    cards.write_text(model_cards(parameters, 0.5 * float(settings["SIGNOFF_VDD"])))
    simulate(prepare(BENCHES / "model_ac.sp", folder, [header, cards]))
    model = read_wrdata(folder / "model_ac.dat", "frequency")
    for mode in RATES:
        vector = "out" + mode
        modelled = upper_corner(model.scale, model.magnitude(vector), REFERENCE)
        measured = upper_corner(receiver.scale, receiver.magnitude(vector), REFERENCE)
        emit(f"bw_{mode}_mhz", modelled / 1e6)
        emit(f"receiver_bw_{mode}_mhz", measured / 1e6)
        emit(f"bw_{mode}_err_pct", abs(modelled - measured) / measured * 100)

    if settings["SIGNOFF_CORNER"] == RECORD_CORNER:
        for name, value in long_record(folder, header, netlist, cards, model).items():
            emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
