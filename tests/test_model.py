import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rxmeasure import lower_corner, read_wrdata
from support import ngspice

SOURCE = Path(__file__).resolve().parent.parent / "model" / "thrurx.va"

PARAMETERS = {
    "zt_dbohm": 65.0, "tia_natural_hz": 1.1e9, "tia_damping": 0.7,
    "la_pole1_hz": 2e9, "la_pole2_hz": 1.2e9, "la_gain": 45.0, "la_swing_v": 1.5,
    "la_pole3_hz": 1.05e9, "buf_gain": 1.6, "buf_swing_v": 0.6, "buf_pole_hz": 3.9e9,
    "cm_v": 1.05, "hp_acq_hz": 1e6, "hp_release_hz": 40e3, "acq_threshold_v": 0.6,
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    executable = shutil.which("openvaf")
    assert executable, "openvaf is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run([executable, str(SOURCE), "-o", str(folder / "thrurx.osdi")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def printed(log, name):
    """A value that print or meas left in the log as 'name = value'."""
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    assert found, f"the log prints no {name}"
    return float(found.group(1))


def card(**changes):
    values = dict(PARAMETERS, **changes)
    return ".model rx thrurx_model " + " ".join(f"{name}={value:g}" for name, value in values.items())


def expected_response(frequency, crossing):
    s = 2j * np.pi * frequency
    natural = 2 * np.pi * PARAMETERS["tia_natural_hz"]
    sensed = 1 / (1 + 2 * PARAMETERS["tia_damping"] * s / natural + (s / natural) ** 2)
    for name in ("la_pole1_hz", "la_pole2_hz"):
        sensed = sensed / (1 + s / (2 * np.pi * PARAMETERS[name]))
    limiter = sensed / (1 + s / (2 * np.pi * PARAMETERS["la_pole3_hz"]))
    forward = (10 ** (PARAMETERS["zt_dbohm"] / 20) * PARAMETERS["la_gain"] * PARAMETERS["buf_gain"]
               * limiter / (1 + s / (2 * np.pi * PARAMETERS["buf_pole_hz"])))
    # the integrator sums the stage-2 output, so the loop holds the poles up to it
    return forward / (1 + 2 * np.pi * crossing / s * sensed)


@pytest.mark.parametrize("acq, crossing", [(0.0, 40e3), (1.2, 1e6)])
def test_small_signal_follows_the_equations(compiled, acq, crossing):
    ngspice(f"""model ac
i1 0 pd dc 10u ac 1
vacq acq 0 {acq}
n1 pd acq outp outn 0 rx
{card()}
.control
pre_osdi thrurx.osdi
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let out = v(outp) - v(outn)
wrdata model_ac.dat out
.endc
.end
""", compiled)
    record = read_wrdata(compiled / "model_ac.dat", "frequency")
    response = record.complex("out")
    expected = expected_response(record.scale, crossing)
    band = (record.scale >= 1e4) & (record.scale <= 3e9)
    assert np.allclose(response[band], expected[band], rtol=1e-3, atol=0)
    assert lower_corner(record.scale, np.abs(response), 100e6) == pytest.approx(crossing, rel=0.02)


@pytest.mark.parametrize("step, sign", [(50e-6, 1), (-50e-6, -1)])
def test_limited_output_and_common_mode(compiled, step, sign):
    # the loop is slowed to 1 Hz, so a step holds its level for the record
    log = ngspice(f"""model step
i1 0 pd pwl(0 0 1n 0 1.1n {step})
vacq acq 0 0
n1 pd acq outp outn 0 rx
{card(hp_release_hz=1)}
.control
pre_osdi thrurx.osdi
tran 10p 20n
meas tran high avg v(outp) from=15n to=20n
meas tran low avg v(outn) from=15n to=20n
let level = high - low
let common = (high + low) / 2
print level common
.endc
.end
""", compiled)
    level = printed(log, "level")
    common = printed(log, "common")
    assert level == pytest.approx(sign * PARAMETERS["buf_swing_v"] / 2, rel=1e-3)
    assert common == pytest.approx(PARAMETERS["cm_v"], rel=1e-6)


def test_acquisition_removes_the_average(compiled):
    # 10 uA arrives at 1 ns and acquisition at 30 MHz cancels it well before release at 130 ns
    log = ngspice(f"""model acquisition
i1 0 pd pwl(0 0 1n 0 1.1n 10u)
vacq acq 0 pwl(0 1.2 130n 1.2 132n 0)
n1 pd acq outp outn 0 rx
{card(hp_acq_hz=30e6)}
.control
pre_osdi thrurx.osdi
tran 10p 300n
meas tran early avg v(outp) from=2n to=4n
meas tran late avg v(outp) from=250n to=300n
.endc
.end
""", compiled)
    early = printed(log, "early")
    late = printed(log, "late")
    assert early > PARAMETERS["cm_v"] + 0.2 * PARAMETERS["buf_swing_v"] / 2
    assert late == pytest.approx(PARAMETERS["cm_v"], abs=1e-3)
